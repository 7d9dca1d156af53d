# Bohvane

Bohvane is a 5.15 to 5.925 GHz low-noise amplifier for the receive front end of an 802.11a/ax radio on IHP SG13G2. It runs from 1.14 to 1.26 V over -40 to 85 C and drives 50 ohm from a 50 ohm source. Two npn13G2 common-emitter stages share the gain. Stage 1 has emitter and base coils and sets noise and input match. Stage 2 is a shunt-feedback stage with an rppd feedback resistor, which keeps the gain flat across the band and sets the output match with its collector coil.

Each stage is biased by its own npn mirror from the reference current. Stage 1's current follows the PTAT reference. Stage 2's is held near constant over temperature by a resistor ratio: Q2's emitter resistor is rsil (+3100 ppm/K) and its mirror's is rhigh (-2300 ppm/K), so Ic2 moves about 3 % from -40 to 85 C where the reference moves 54 % (dc at tt on the schematic, doc/design_review.rst R14). Both collectors are fed through a bypassed rppd drop that keeps their peak Vce below the 1.6 V that the specification takes as the npn13G2 rating, with little room at ff_hot (section 1). sg13_lv switches on the pd pin shut the amplifier off.

The core carries its own supply decoupling (lna_decap): 20 pF of cap_cmim directly across the supply and 20 pF behind about 10 ohm of rppd, which damps the bond wire's resonance against the direct half. Every bench puts the package between the die and the board, where the ports, the sources and the reference sit: vcc comes through 1 nH and 0.1 ohm, and the ground comes on two pins, each through its own bond wires of 0.3 nH and 0.02 ohm. LE's return, LB's substrate and the input ESD pair use the input ground vss_in, and the core uses vss. Behind one common ground the amplifier oscillates, because its output current would return through the inductance that also carries LE's (doc/failures.rst sections 40 to 42). A 150 ohm rppd in series with 18 fF across LB damps a loop near 21 GHz that Q1 forms with LB and the two ground pins; these two devices sit beside the coils and are not drawn in the core yet. The drawn wiring's resistance is measured from the GDS by layout/wiring.py with KLayout's resistance extractor, because the sign-off's extraction is capacitance only. Its rows hold each ground return, base and emitter feed and collector-load feed, the resistors' straps and every wire's current density, and the wired bench adds the measured paths to the extracted core for S21 and NF at every corner.

```
 vcc ---------+-------------------------------+----------------------+
              |                               |                      |
           L1 coil                            |                   LC coil
              |                               |                      |
              c1                              |                      c2
          RC1 || CC1                          |                  RC2 || CC2
              |                               |                      |
 rfin --LB--rf1--C1--b1      cq -----C2-----b2---+          cq2 -----+----C3---- rfout
                      |      |                    |           |      |
                     Cex    Q1 (3 x Nx8)          |          Q2     +--Rf--Cf--b2
                      |      |                    |      (2 x Nx5)
                      +-----e1--LE                |          RE2 (rsil)
                             |                    |           |
 vss_in ---------------------+        vss ------------------------------------
        RB1 rhigh from QR1 (2 x Nx1, 1:12)   RB2 rhigh from QR2 (2 x Nx1, 1:8.6, rhigh emitter)
 iref --[P0 | P1 -> QR1 | P2 -> QR2]--   pd --[inverter, PMOS pull-up, NMOS clamps]
```

## 1. Results

The table below gives each figure at the typical corner and at the worst of the six sign-off corners: the five locked ones and ss_cold_rcbcs (slow HBT at 1.14 V and -40 C with bcs passives), which the bias review added. Unless a row says otherwise, every figure comes from the clean-clone CI run of commit fb1df83 (`.ci/run` under `env -i` with an empty HOME, 16 min 5 s on 8 cores), which ran `signoff run signoff/bohvane.toml` on the extracted core with the lumped coils, vcc fed through 1 nH and 0.1 ohm, and vss and vss_in each through 0.3 nH and 0.02 ohm. Compression runs the schematic transistors with the extracted wiring capacitance, as the specification keeps it on the schematic, and its ramp runs on the trapezoidal rule (doc/failures.rst section 32).

| Figure | Limit | Typical | Worst corner |
|---|---|---|---|
| S21, least in band | at least 11 dB | 16.79 dB | 13.64 dB (ss_hot) |
| S21 variation in band | at most 1.5 dB | 0.53 dB | 0.86 dB (ss_cold_rcbcs) |
| Frequency of the S21 peak | 5.15 to 5.925 GHz at tt | 5.36 GHz | |
| S11, greatest in band | at most -10 dB | -14.48 dB | -11.83 dB (ss_cold) |
| S22, greatest in band | at most -10 dB | -17.83 dB | -13.14 dB (ff_hot) |
| S22, mean plus three sigma of 30 mismatch samples | at most -10 dB at ff_cold | | -12.87 dB (ff_cold) |
| S12, greatest in band | at most -25 dB | -28.87 dB | -28.29 dB (ss_cold_rcbcs) |
| Noise figure, greatest in band, 290 K source | at most 4 dB | 2.56 dB | 3.79 dB (ss_hot) |
| S21, least in band, with the drawn wiring's resistance | at least 11 dB | 16.47 dB | 13.29 dB (ss_hot) |
| Noise figure with the drawn wiring's resistance | at most 4 dB | 2.68 dB | 3.96 dB (ss_hot) |
| Stability factor mu, 0.1 to 20 GHz | above 1 | 1.0025229 | 1.0019388 (ss_cold_rcbcs) |
| Stability factor mu, 0.1 to 40 GHz | above 1 | 1.0025229 | 1.0019388 (ss_cold_rcbcs) |
| Stability factor mu, 1 to 20 GHz | none | 1.1440 | 1.1194 (ss_cold_rcbcs) |
| Input P1dB at 5.5 GHz, ramp | at least -18 dBm | -17.48 dBm | -19.98 dBm (ss_cold_rcbcs), not met |
| Peak Vce at the P1dB drive | at most 1.6 V | 1.402 V | 1.543 V (ff_hot) |
| Transient gain at 5.5 GHz from power-up | at least 11 dB | 17.24 dB | 14.12 dB (ss_hot) |
| Supply power, enabled | at most 16 mW at tt | 15.15 mW |  |
| Supply power with iref 5 % high | at most 16 mW at tt | 15.90 mW |  |
| P2's source-drain voltage | at least 0.2 V | 0.238 V | 0.122 V (ss_cold), not met |
| Wake-up from pd released | none | 62.1 ns | 93.2 ns (ff_cold) |
| Supply current with pd held high, beyond iref | at most 5 uA | 0.004 uA | 0.182 uA (ff_hot) |
| The same before release and after re-assertion | at most 5 uA | 0.013 uA | 0.188 uA (ff_hot) |
| Gain with pd high | at most -20 dB | -30.1 dB | -28.1 dB (ss_cold_rcbcs) |
| Ring-down after a 10 fC kick into Q2's base, 50 ohm load | at most 3 ns | 0.477 ns | 0.642 ns (ss_cold) |
| The same into a 5.5 GHz band-pass load | at most 3 ns | 0.741 ns | 0.824 ns (ss_cold_rcbcs) |
| NF from device parts against the band run | at most 0.03 dB | 0.000 dB | 0.000 dB (tt) |
| Model two-tone IIP3 at 5.5 GHz | at least -10 dBm | -6.68 dBm | -9.14 dBm (ss_cold_rcbcs) |
| Model gain against extracted S21 at 5.5 GHz | at most 0.5 dB | 0.030 dB | 0.055 dB (ss_cold_rcbcs) |
| Model gain against extracted S21 at 5.15 and 5.925 GHz | at most 0.5 dB | 0.059 dB | 0.085 dB (ss_cold_rcbcs) |
| Model input P1dB against the transistors' | at most 0.5 dB | 0.102 dB | 0.230 dB (ff_cold) |
| Model input P1dB | at least -18 dBm | -17.38 dBm | -19.94 dBm (ss_cold_rcbcs), not met |
| Model IIP3 against a transistor two-tone at -30 dBm | at most 0.5 dB | 0.24 dB | 0.37 dB (ss_cold_rcbcs) |
| Transistor two-tone IIP3 at -30 dBm | at least -10 dBm | -7.34 dBm | -10.33 dBm (ss_cold_rcbcs), not met |
| Failed checks of the model's testbench | 0 | 0 | 0 |

Supply power is a typical-corner row. The stretch row power_corners runs the same dc bench at every corner and gates nothing: ff_hot draws 18.50 mW. mu above 1 GHz and wake-up have no row; their figures are from the same run's sp and tran benches. The model rows come from the model bench (section 4): its gain, NF and S21 from the extracted core, its compression, wake-up and the transistor two-tone from the schematic transistors with the extracted wiring capacitance. The maximum input in operation, -14.6 dBm at ff_hot where Q1's collector reaches 1.6 V, comes from held tones outside CI at ff_hot and ss_cold with the testbenches' package (`make overdrive` on commit efcfc14) and is also the datasheet's absolute maximum input; at ff_cold Q1 reaches 1.6 V slightly below it, and well below it with vss at 0.5 nH (doc/datasheet.rst sections 2.2 and 6.2). The process specification's least BVceo of npn13G2 is 1.4 V, which Q1 passes at about -19.8 dBm at ff_hot, below the -18 dBm P1dB of the specification, so the 1.6 V rating that the specification uses is the process target, not its minimum.

The drawn wiring is measured by the wiring bench, which has no corner, at 85 C with the kit's typical sheet resistance and with both the typical and the maximum contact and via resistance (SG13G2 Process Specification, sections 2.13 to 2.15); each row takes the worse of the two. The wired bench adds the measured paths at the device terminals of the extracted core, at both via grades, and runs the sp and noise decks at every corner. The table below gives the wiring's rows, at the maximum via resistance with the typical in brackets. The base-feed figures come from square counting on the wide Metal5 base planes, which reads 1.6 to 1.8 times a fine finite-difference mesh of the same wiring, so they err high.

| Path | Limit | Measured |
|---|---|---|
| Stage 1 ground return (RER1 to the vss pins) | at most 0.3 ohm | 0.179 (0.179) ohm |
| Stage 2 ground return (RE2 and RER2 to the vss pins) | at most 0.3 ohm | 0.282 (0.279) ohm |
| Decoupling ground return | at most 0.3 ohm | 0.127 (0.127) ohm |
| Q1's base feed, C1's plate to each base bar | at most 0.5 ohm | 0.459 (0.313) ohm |
| Q1's emitter path, each emitter to e1 | at most 0.5 ohm and 30 pH | 0.251 (0.157) ohm, 2.9 pH |
| Cex's bottom plate to e1 | at most 1 ohm | 0.845 (0.816) ohm |
| Cex's top plate to each Q1 base bar | at most 1 ohm | 0.728 (0.553) ohm |
| Q2's base feed | at most 0.5 ohm | 0.438 (0.325) ohm |
| Q2's emitter path, each emitter to RE2 | at most 0.5 ohm | 0.440 (0.334) ohm |
| Collector-load feeds, c1 and c2 to RC1 and RC2 | at most 0.3 ohm | 0.192 (0.110) and 0.173 (0.096) ohm |
| vcc feed to the decoupling | at most 0.3 ohm | 0.224 (0.208) ohm |
| Resistor straps against the resistor's value | at most 5 % | 4.65 % (RC2) |
| Wires, vias and contacts over their current limit at ff_hot | 0 | 0 |

The current check takes the ff_hot currents of this design (Ic2 8.63 mA). Its most loaded element, a contact of RE2, carries 0.99 of its limit, so the margin there is thin, and the datasheet rates iref at no more than its ff_hot value for that reason.

The mismatch rows draw fixed-seed mismatch for every device of the core. Over 30 samples of dc at tt, Ic1 spreads 6.1 % and Ic2 2.9 % (sigma over mean, rows ic1_spread and ic2_spread, at most 6 % and 4 %), so ic1_spread misses (doc/failures.rst section 46). Over 30 samples of p1db at each of ss_cold, ff_cold and ss_cold_rcbcs, the least of the 90 input P1dB figures is -20.57 dBm (row ip1db_mismatch_cold). Over 30 samples of sp at ff_cold, S22's mean plus three sigma is -12.87 dB (row s22_mismatch). Over ten samples at tt, S21 runs from 16.66 to 17.17 dB and S11 from -14.43 to -14.08 dB.

The run of fb1df83 ended SIGNOFF FAIL only because its two p2_half fault entries below were not yet in signoff/pending. They are listed now, and with them every failure of the run is listed, so the sign-off of this tree ends SIGNOFF OPEN, not PASS. With both ground pins behind their bond wires, input P1dB misses the specification at ss_cold (-18.67 dBm) and ss_cold_rcbcs (-19.98 dBm): the output current returns through vss's 0.3 nH, and that voltage reaches stage 1 and raises the gain by about 1.3 dB (doc/failures.rst section 45). ip1db_mismatch_cold, model_ip1db and iip3_transistors miss with it at the slow cold corners. ic1_spread misses by 0.1 %, and p2_headroom keeps its 0.122 V at ss_cold after three recorded attempts (section 27). Every other row of the specification and every other own row is met at all six corners, and each missed row stands in signoff/pending with its figure. cf_short_s21 stays a listed miss, because Q2's current rises with Cf shorted and S21 with it; cf_short_power catches the same patch (20.25 mW at tt). P2 drawn with half its fingers can no longer be caught by the model's P1dB, which misses without it, and at ss_cold_rcbcs the model bench refuses the fit because the transistors' P1dB falls to -24.6 dBm, so both p2_half entries stand in signoff/pending. model_gain_offset fails model_s21 at every corner (0.945 to 0.993 dB), and weak_pullup fails pd_leakage on the short pd bench (820 to 4164 uA). signoff/pending also names what no sign-off figure covers: the wire resistance that the extraction leaves out (a 'tool:' row, with the wiring and wired rows standing in), the split ground's cases that no bench models (coupling and shared inductance between the two ground wires, the substrate between the grounds, an ESD discharge across them), and the LB damping devices, which are not drawn yet. signoff/lna_core.toml, the drawn core alone, ends SIGNOFF PASS in the same run.

doc/datasheet.rst is the datasheet, with its tables generated from the same run by doc/datasheet_tables.py. It gives the absolute maximum ratings, the recommended operating conditions with the inductance each ground pin may have, an ESD statement with the S-parameters at tt with and without the benches' pad pair, S12, K and delta at every corner, curves against temperature, the supply and ground inductance limits, and the receiver cascade across the band and at each band edge. `make touchstone` writes the S-parameters of each corner as .s2p files, each naming the pad pair and the supply and ground impedances in its header.

The crossings of the ranges, the reference 5 % low and high where each row is least, and the settled-tone check of the compression ramp at the cold corners are run outside CI by `make crossings` and recorded in doc/crossings.rst, which names its run. In its run on commit 448dccf every row that holds at nominal still holds with iref 5 % high, but with iref 5 % low nf_wired_max misses at ss_hot (4.02 dB) and ip1db at ff_cold (-18.11 dBm), so the reference range that the runs support is 0 to +5 %, not the plus or minus 5 % aimed at (signoff/pending, iref_range). The settled tones put P1dB 0.19 to 0.43 dB above the ramp at the cold corners, so the ramp's figures err low.

![S-parameters](doc/img/sparameters.png)
![Noise figure](doc/img/noise.png)
![Compression](doc/img/compression.png)
![Model two-tone](doc/img/linearity.png)

The curves are drawn by `make plots` from the corner runs of the same sign-off, and the model's two-tone sweep by `make linearity` from that run's model parameters.

## 2. Layout

The core lna_core holds both stages and the bias, without the four coils. layout/lna_core.py places the kit's PCells from a table and joins them with plain rectangles and via stacks, and `make gds` writes build/gds/lna_core.gds. The picture below is that GDS, drawn by `make layout-image`.

![Drawn core](doc/img/layout.png)

The core measures 382.0 by 363.6 um. The two stages sit in one row across the bottom, each device's Metal2 emitter reaching over its base and collector bars. Every base, emitter and collector strap is fed from its middle through via arrays filling the strap, never through a single stack, because the extraction carries no wire resistance. Q1's base arrays rise to one Metal5 plane that runs onto C1's bottom plate directly below the devices, and Q1's emitters are stacked to a TopMetal1 strap over the row with the e1 pin at its middle. Q2's bases share a Metal5 plane between C2 and Cf, and its emitters drop through the gap between its two devices onto RE2. Each stage's collectors rise to a Metal5 plane that is the bottom plate of its feed capacitor (CC1, CC2), and C3 sits beside Q2's collector plane. Every resistor is strapped along its whole end.

Ground runs on a TopMetal1 bus along the bottom and a Metal5 column up the right edge, which is strapped to the bottom plates of the bias capacitors CB1 and CB2 and runs on to the power-down block and the decoupling plane. A vss pin is placed beside RER1, RE2 and RER2, between CB1 and CB2, and along the decoupling plane, all on one net. Substrate ties run under each stage within reach of every device (LU.b).

The PMOS mirror runs above the stages as one row of 8 by 1 um fingers, in which P0, P1 and P2 (10, 30 and 90 fingers) are interdigitated 1:3:9 with a dummy drain strip tied to vcc at each end. Its sources reach a Metal2 bus with three vias each, and a TopMetal1 supply bus over the row joins that bus, the vcc pin at its middle and the decoupling block. The decoupling block (cells/lna_decap.spice) fills the top of the core with eight 57.5 um MIMs on one grounded Metal5 plane: the four damped squares in the lower row, whose top plates are joined and fed by four rppd in parallel from the supply bus, and the four direct ones above them, joined on TopMetal1 and fed from both ends of the supply bus. CC1, CC2 and the decoupling squares are each drawn as 57.5 um MIMs because the kit allows at most 5625 um2 in one MIM (MIM.g). CC1's and CC2's bottom plates are left over bare substrate, since a grounded plane under them would add several times their 130 fF of substrate coupling to the collector nodes.

layout/lna_core.py also writes build/gds/lna_core.ports.json beside the GDS. It lists in top-cell coordinates the metal of every pin, every bipolar terminal, every resistor end (end a being the first node of the schematic card) and every capacitor plate, for the wiring measurement.

signoff/lna_core.toml judges the drawn core alone, with capacitance-only extraction: zero DRC errors in the kit's deck, an LVS match, the row core_s21_min at tt, ss_hot and ff_cold (15.90, 13.39 and 18.00 dB against 11 dB in the run of section 1), and the planted fault tie_far, which leaves the power-down switches' N+ about 26 um from the nearest substrate tie and must fail DRC (LU.b).

layout/rules.py measures two of the kit's rules on a GDS with its own code: LU.b (every part of an N+ active area in PWell within 20 um of a pSD tie) and the wide-line spacing rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR. It reads the layer numbers and values from the kit's DRC deck, prints a count for each rule and exits non-zero on any violation or on a layout it cannot read. On the drawn core it reports none. Its tests build small layouts that pass and fail each rule, and apply tie_far to a copy of the script.

doc/design_review.rst (section 6) gives the shift from schematic to extracted core at tt, for the first drawing and for this design. On this design the wiring capacitance moves the S21 peak from 6.08 to 5.36 GHz, raises the least in-band S21 from 14.65 to 16.79 dB and takes S22 from -7.46 to -17.83 dB, while NF moves by 0.04 dB, so the match is centred on the extracted core.

## 3. Ports

The top-level subcircuit lna in cells/lna.spice has the ports below.

| Port | Direction | Description |
|---|---|---|
| rfin | in | RF input, 50 ohm, DC-blocked inside by C1 |
| rfout | out | RF output, 50 ohm, DC-blocked by C3 |
| vcc | supply | 1.14 to 1.26 V, signed off through 1 nH and 0.1 ohm of package; decoupled inside the core |
| vss | supply | the core's ground and substrate, signed off through its own bond wires (0.3 nH and 0.02 ohm); the drawn core has several vss pins, one net, and every one must be connected |
| vss_in | supply | the input ground: LE's return, LB's substrate and the input ESD pair, signed off through its own bond wires (0.3 nH and 0.02 ohm); it never shares a wire, pad or paddle with vss (doc/datasheet.rst section 6.5) |
| iref | in | 100 uA at 27 C, proportional to absolute temperature, drawn out of the pin; the pin sits near vcc - 0.6 V |
| pd | in | power-down, active high, CMOS levels referred to vcc |

The drawn core, lna_core, adds rf1, e1, c1 and c2 for the four coils, which stay outside it.

## 4. Model and logic

model/bohvane_lna.sv is a real-number SystemVerilog model of lna for receiver testbenches. rf_in is the incident wave at the matched 50 ohm input (half the source EMF) and rf_out the voltage on the 50 ohm load, so their small-signal ratio is S21. The model computes g f(u), with f(u) = u + a3 u^3 + a5 u^5 up to a knee and a tanh limiter past it that starts with the polynomial's value and slope. u is the input plus a seeded input-referred noise from the noise figure. Gain and noise figure are carried at 5.15, 5.5 and 5.925 GHz, and an instance applies the values of its channel (CHANNEL_GHZ, on the parabola through the three points). pd, vcc and iref gate the output, and after pd is released the model stays off for a dead time and then rises as two equal poles, as the transistors do.

Its parameters come from the transistors at each corner, in the model bench of `signoff run` (benches/model.py). On the extracted core the bench runs .sp and .noise from 5.15 to 5.925 GHz and one transient carrying three -40 dBm tones at the band edges and centre, whose gains are fitted by least squares. On the schematic transistors with the extracted wiring capacitance it runs a pd release, the compression ramp and a two-tone at -30 dBm. It fits the dead time and the rise to the pd release, a3 alone to the ramp's small-signal end (from -40 dBm to 6 dB below P1dB), a5 from there to 2 dB below P1dB, and the limiter past it. It writes model_params.txt and wake_points.txt and runs the model's self-checking testbench in Icarus, which also holds the model's wake-up envelope against the transistors' at six instants. The defaults of the model and model/sample_params.txt are the typical corner of a sign-off run, written by model/defaults.py, and each file names its run. doc/datasheet.rst (section 7) gives the parameters at each corner and what the model does not carry.

The IP has no synthesised logic. The power-down inverter is two transistors in lna_bias, so there is no RTL, no OpenROAD flow and no logic fault, as signoff/pending also says.

## 5. Use

A fresh clone needs two commands, and each sets up its own Python first. make checks that ngspice, iverilog, vvp, signoff and the IHP kit under $PDK_ROOT are present and stops with a message when one is missing. It then installs numpy, scikit-rf, pytest, klayout and matplotlib from PyPI into a venv at build/venv with the python3 found on PATH. The venv is built once (26 s) and is reused while its stamp file build/venv/installed exists. It is placed first on PATH for every recipe, because the benches' scripts call plain python3. Nothing is read from HOME, so an empty one will do.

The two commands are listed below. The times were measured on 8 cores under `env -i` with an empty HOME and a PATH of the system folders only.

| Command | What it does | Time |
|---|---|---|
| `make sim` | builds the drawn core, runs every bench at the typical corner (the model bench included) side by side on all cores into build/signoff/bohvane.sim, then prints the results table | 5 min 0 s with the venv built first (commit 8a21ba2 on an otherwise idle machine) |
| `make test` | runs the tests with pytest, then `signoff run` on signoff/lna_core.toml and signoff/bohvane.toml, with the corners, mismatch samples and planted faults, into build/signoff/lna_core and build/signoff/bohvane | 16 min 5 s with the venv built first (clean-clone CI run of fb1df83) |

`make sim` is one `signoff sim signoff/bohvane.toml dc sp noise pd kick tran p1db wiring wired model --corner tt -j N`, with N from nproc (CORES=N overrides it). It includes the mismatch samples at tt.

The targets below run outside CI. Those that read results take the newer finished run of `make test` (build/signoff/bohvane) and `make sim` (build/signoff/bohvane.sim), or the folder that RUN names. Each prints the folder it reads, the command that made it, when it finished and its corners. A `make sim` run holds tt alone, so they work on tt and say so. A corner that the run lacks stops them with a message.

| Command | What it does | Run it reads |
|---|---|---|
| `make gds` | draws the core into build/gds/lna_core.gds; `make sim` and `make signoff` call it first | none |
| `make layout-image` | redraws doc/img/layout.png | none |
| `make crossings` | every bench at the crossings of the ranges, the benches where each row is least at iref 5 % low, nominal and 5 % high, and held tones at the three cold corners; writes doc/crossings.rst (CROSSINGS_JOBS=N runs N simulations at a time) | none |
| `make p1db-steps CORNER=ss_cold` | settled tones around the compression point at one corner | none |
| `make noise-load` | the noise bench with and without the load's noise, on one netlist | none |
| `make overdrive` | held tones from -36 to +5 dBm at ff_hot and ss_cold, with gain and both collectors' peak Vce | none |
| `make esd` | the sp bench at tt with the ESD pad pair and without it, with a Touchstone file each | none |
| `make temperature` | sp, noise and p1db at the tt process and 1.2 V from -40 to 85 C, and doc/img/temperature.png; it exits non-zero because input P1dB misses below about 0 C at tt (signoff/pending, ip1db) | none |
| `make supply` | mu from 0.1 to 40 GHz and S11 at tt and ff_cold over 0 to 3 nH of supply inductance, and over 0.1 to 0.6 nH on each ground pin | none |
| `make touchstone` | one .s2p file a corner in build/touchstone from the sp bench (SP_CORNERS=tt,ss_cold picks corners) | newer run, or RUN |
| `make linearity` | the model's two tones from -40 to 0 dBm at each corner's parameters, with a plot of the fundamental and IM3 in build/linearity (MODEL_PARAMS=model/sample_params.txt runs the sample) | newer run, or RUN |
| `make plots` | redraws the curves in doc/img, which hold tt alone when drawn from a `make sim` run | newer run, or RUN |
| `make datasheet` | regenerates doc/datasheet_values.rst | a `signoff run` folder, because it needs report.json and every corner; it stops on a `make sim` run |

CI runs `.ci/run`, which installs make and patch from Debian when they are missing and calls `make test`.

## 6. Tools

The project needs ngspice 45, Icarus Verilog 13 (iverilog and vvp, for the model's testbench), the IHP SG13G2 kit under $PDK_ROOT (/opt/pdk by default), GNU make, patch, Python 3 with its venv module, and `signoff`, the sign-off command of this machine. These come with the machine image. make installs the Python packages itself: numpy, scikit-rf, pytest, klayout (its klayout.db module draws and checks the layout, and klayout.pex measures the wiring) and matplotlib. The kit's PCell library warns that the Python package psutil is missing, which the layout does not need. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## 7. Files

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit for each block: lna_stage1, lna_stage2, lna_bias, lna_decap, lna_core, the coil model and the top lna |
| layout/ | the core's layout script, the wiring measurement, the LU.b and wide-spacing check, and the picture script |
| model/ | the real-number SystemVerilog model bohvane_lna.sv, its self-checking Icarus testbench, the runner and the linearity sweep |
| benches/ | ngspice decks dc, sp, noise, pd, kick and tran, the p1db, model, wiring and wired command benches, and the crossings' corners |
| measure/ | the measurements that read the benches' data and print figures |
| signoff/ | the sign-off configurations of the amplifier and of the drawn core, their locked limits and the pending list |
| tests/ | measurement and layout-rule tests, test inputs in tests/cases, and tests/faults with the planted faults |
| doc/ | the datasheet with its generated tables and their generator, design review table, design failures, crossings record and the plot script |
