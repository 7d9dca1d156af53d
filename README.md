# Bohvane

Bohvane is a 5.15 to 5.925 GHz low-noise amplifier for the receive front end of an 802.11a/ax radio on IHP SG13G2. It runs from 1.14 to 1.26 V over -40 to 85 C and drives 50 ohm from a 50 ohm source. Two npn13G2 common-emitter stages share the gain. Stage 1 has emitter and base coils and sets noise and input match. Stage 2 is a shunt-feedback stage with an rppd feedback resistor, which keeps the gain flat across the band and sets the output match with its collector coil. Each stage is biased by its own npn mirror from a reference current, and sg13_lv switches on the pd pin shut the amplifier off.

```
 vcc ---------+-------------------------------+----------------------+
              |                               |                      |
           L1 coil                            |                   LC coil
              |                               |                      |
 rfin --LB--rf1--C1--b1      c1 -----C2-----b2---+          c2 ------+----C3---- rfout
                      |      |                    |           |      |
                     Cex    Q1 (3 x Nx8)          |          Q2     +--Rf--Cf--b2
                      |      |                    |           |
                      +-----e1--LE                |          RE2
                             |                    |           |
 gnd ---------------------------------------------------------------------
             RB1 rhigh from QR1                RB2 rhigh from QR2
 iref --[P0 | P1 -> QR1 | P2 -> QR2]--   pd --[inverter, PMOS pull-up, NMOS clamps]
```

## 1. Results

The table below gives the figures at the typical corner and the worst of the five sign-off corners. Every figure comes from one run of `signoff run signoff/bohvane.toml` on the schematic core with estimated wire loads and the lumped coils. The core is not drawn yet, so no figure is from an extracted layout, and the real-number model is not built yet.

| Figure | Limit | Typical | Worst corner |
|---|---|---|---|
| S21, least in band | at least 11 dB | 14.50 dB | 12.77 dB (ss_hot) |
| S21 variation in band | at most 1.5 dB | 0.56 dB | 0.71 dB (ss_hot) |
| S11, greatest in band | at most -10 dB | -16.09 dB | -12.83 dB (ff_hot) |
| S22, greatest in band | none | -13.38 dB | |
| Noise figure, greatest in band | at most 4 dB | 2.75 dB | 3.81 dB (ss_hot) |
| Stability factor mu, 0.1 to 20 GHz | above 1 | 1.000226 | 1.000183 (ff_hot) |
| Input P1dB at 5.5 GHz | at least -18 dBm | -15.58 dBm | -17.79 dBm (ss_cold) |
| Peak Vce at the P1dB drive | at most 1.6 V | 1.438 V | 1.592 V (ff_hot) |
| Transient gain at 5.5 GHz from power-up | at least 11 dB | 14.80 dB | 13.14 dB (ss_hot) |
| Supply power, enabled | at most 16 mW | 13.65 mW | |
| Wake-up from pd released | none | 109 ns | 144 ns (ff_cold) |
| Supply current with pd high, beyond iref | at most 5 uA | 0.05 uA | 0.31 uA (ff_cold) |
| Gain with pd high | at most -20 dB | -31.8 dB | -30.8 dB (ss_cold) |

The ten fixed-seed mismatch samples at typical gave S21 of 14.26 to 14.79 dB and S11 of -16.60 to -15.49 dB. The two-tone IIP3 row and the model's agreement with the transistors are open until the model exists. signoff/pending lists every open item.

![S-parameters](doc/img/sparameters.png)
![Noise figure](doc/img/noise.png)
![Compression](doc/img/compression.png)

The curves are drawn by `make plots` from the same run.

## 2. Ports

The top-level subcircuit lna in cells/lna.spice has the ports below.

| Port | Direction | Description |
|---|---|---|
| rfin | in | RF input, 50 ohm, DC-blocked inside by C1 |
| rfout | out | RF output, 50 ohm, DC-blocked by C3 |
| vcc | supply | 1.14 to 1.26 V |
| gnd | supply | ground and substrate |
| iref | in | 100 uA at 27 C, proportional to absolute temperature, drawn out of the pin; the pin sits near vcc - 0.6 V |
| pd | in | power-down, active high, CMOS levels referred to vcc |

The drawn core, lna_core, adds rf1, e1, c1 and c2 for the four coils, which stay outside it.

## 3. Use

Two commands cover the work.

| Command | What it does |
|---|---|
| `make sim` | runs every bench at the typical corner and prints the results table |
| `make test` | runs the measurement tests with pytest, then `signoff run signoff/bohvane.toml` at every corner, with the mismatch samples and the planted faults |

`make noise-load` runs the noise bench with and without the load's noise on one netlist, and `make plots` redraws the curves. CI runs `.ci/run`, which installs its Python packages and calls `make test`.

## 4. Tools

The project needs ngspice 45, the IHP SG13G2 kit under $PDK_ROOT (/opt/pdk by default), GNU make, patch, Python 3 with numpy, scikit-rf and pytest, and `signoff`, the sign-off command of this machine. matplotlib is needed only for `make plots`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## 5. Files

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit for each block: lna_stage1, lna_stage2, lna_bias, lna_core, the coil model and the top lna |
| benches/ | ngspice decks dc, sp, noise and tran, and the p1db command bench |
| measure/ | the measurements that read the benches' data and print figures |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | measurement tests, and tests/faults with the planted faults |
| doc/ | design review table, design failures and the plot script |
