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

The table below gives the figures at the typical corner and the worst of the five sign-off corners. Every figure comes from one run of `signoff run signoff/bohvane.toml` on the schematic core with estimated wire loads and the lumped coils, made before the core was drawn and before the bias rework, so no figure in it is from an extracted layout. The real-number model is not built yet. Section 2 gives the typical figures of the drawn core.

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

## 2. Layout

The core lna_core holds both stages and the bias, without the four coils. layout/lna_core.py places the kit's PCells from a table and joins them with plain rectangles and via stacks, and `make gds` writes build/gds/lna_core.gds. The picture below is that GDS, drawn by `make layout-image`.

![Drawn core](doc/img/layout.png)

The core measures 437 by 209 um. Its width is set by the PMOS mirror, one row of 180 fingers of 16 by 2 um in which P0, P1 and P2 are interdigitated 1:3:14 with a poly dummy at each end. Its height is set by the two 20 pF collector-feed capacitors CC1 and CC2. Each is drawn as four 57.5 um MIMs in parallel, because the kit allows at most 5625 um2 in one MIM (MIM.g), and LVS merges them into the schematic's one device. Both mirror references sit beside their output devices in the same orientation, and Q1's three devices and Q2's two share one emitter strap each.

signoff/lna_core.toml judges the drawn core alone, with capacitance-only extraction. The last `signoff run signoff/lna_core.toml` gave the results below.

| Check | Result |
|---|---|
| DRC, kit deck | 0 errors |
| LVS | 36 devices and 9 ports match |
| core_s21_min, extracted, tt / ss_hot / ff_cold | 14.96 / 12.64 / 16.96 dB, at least 11 dB |
| Planted fault tie_far | caught by DRC (LU.b) |

layout/rules.py measures two of the kit's rules on a GDS with its own code: LU.b (every part of an N+ active area in PWell within 20 um of a pSD tie) and the wide-line spacing rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR. It reads the layer numbers and values from the kit's DRC deck, prints a count for each rule and exits non-zero on any violation or on a layout it cannot read. On the drawn core it reports none, and every N+ area lies within 5 um of a tie.

The typical figures of the extracted core are compared with the schematic below. Each comes from `signoff sim signoff/bohvane.toml BENCH --corner tt`, run once with the extracted core and once with `--schematic`. Neither netlist carries estimated wire loads.

| Figure | Schematic | Extracted |
|---|---|---|
| S21, least in band | 15.08 dB | 14.96 dB |
| S21 variation in band | 0.60 dB | 0.91 dB |
| S11, greatest in band | -16.36 dB | -19.28 dB |
| S22, greatest in band | -12.53 dB | -8.11 dB |
| Noise figure, greatest in band | 2.67 dB | 2.64 dB |
| Stability factor mu, 0.1 to 20 GHz | 1.000438 | 1.000440 |
| Supply power, enabled | 14.92 mW | 14.92 mW |
| Transient gain at 5.5 GHz | 14.52 dB | 14.55 dB |
| Supply current with pd high, beyond iref | 0.07 uA | 0.08 uA |

The p1db command does not run on the extracted core yet, so ip1db and vce_peak stand in signoff/pending.

## 3. Ports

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

## 4. Use

Two commands cover the work.

| Command | What it does |
|---|---|
| `make sim` | runs every bench at the typical corner and prints the results table |
| `make test` | runs the measurement tests with pytest, then `signoff run signoff/bohvane.toml` at every corner, with the mismatch samples and the planted faults |

`make gds` rebuilds the drawn core, and `make sim` and `make signoff` call it first. `make noise-load` runs the noise bench with and without the load's noise on one netlist, and `make plots` redraws the curves. CI runs `.ci/run`, which installs its Python packages and calls `make test`.

## 5. Tools

The project needs ngspice 45, the IHP SG13G2 kit under $PDK_ROOT (/opt/pdk by default), GNU make, patch, Python 3 with numpy, scikit-rf, pytest and klayout (its klayout.db module draws and checks the layout), and `signoff`, the sign-off command of this machine. matplotlib is needed only for `make plots`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## 6. Files

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit for each block: lna_stage1, lna_stage2, lna_bias, lna_core, the coil model and the top lna |
| layout/ | the core's layout script, the LU.b and wide-spacing check, and the picture script |
| benches/ | ngspice decks dc, sp, noise and tran, and the p1db command bench |
| measure/ | the measurements that read the benches' data and print figures |
| signoff/ | the sign-off configurations of the amplifier and of the drawn core, their locked limits and the pending list |
| tests/ | measurement tests, and tests/faults with the planted faults |
| doc/ | design review table, design failures and the plot script |
