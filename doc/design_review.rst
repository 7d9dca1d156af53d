Bohvane design review
=====================

1. Findings
-----------

The plan was reviewed against the specification before design work. Each finding below gives the failing case, its severity, the fix, and the test or run that covered it in the first cut. Where a row is run in CI, the figure is from ``signoff run signoff/bohvane.toml`` on the first cut's schematic core with estimated wire loads. Sections 4 and 5 give the rows' figures after the bias rework and with the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 5 10 30 25 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - R1
     - serious
     - S21 at typical came out at 6 to 10 dB: too large a Ctot starved stage 1 of transconductance, re and rb sit inside the Cex loop, and a shunt-feedback stage gives less than Rf.
     - Ctot near 0.65 pF with Q1 as repeated Nx = 8 devices (three in the first cut), Rf sized by simulation (160 ohm), LE 0.4 nH, LB 1.7 nH.
     - sp at tt on the schematic: s21_min_db 14.50 dB against the 12 dB that the finding asks for. Closed.
   * - R2
     - serious
     - NF was 3.9 dB by hand and 7.3 dB in a scratch check, with the stage-1 load resistor and Rf left out of the budget.
     - Coil load L1 for stage 1, a third Nx = 8 device and 3.6 mA in Q1, budget held at ss_hot and 5.925 GHz.
     - noise at every corner prints the output noise by device at 5.5 GHz. tt: nf_max_db 2.75 dB, ss_hot: 3.81 dB. The same tables show that rppd and rhigh make noise: at tt Rf (rppd) carries 4.9 %, RE2 (rppd) 4.0 % and RB1 (rhigh) 1.7 % of the output noise. Closed at the schematic.
   * - R3
     - serious
     - The compression budget took the constant-current formula at 27 C. Stage 1 expands, and cold costs about 2.2 dB, so -18 dBm was missed at ss_cold and ff_cold.
     - Aim near -15.5 dBm at typical. Q2 raised to 7 mA with RE2 of 13 ohm.
     - p1db at every corner: -15.58 dBm at tt, -17.79 dBm at ss_cold, -17.67 dBm at ff_cold, all met with 0.2 dB of margin at the worst. After the bias rework, the CI run of commit 9105b79 gives the model's IIP3 as -4.42 dBm at ss_cold, -2.74 dBm at ff_cold and -5.01 dBm at ss_cold_rcbcs, and the transistors' two-tone at -30 dBm a tone as -5.83, -4.23 and -6.40 dBm there. Closed.
   * - R4
     - serious
     - Vce peaks at 1.26 V and 85 C, which no locked corner reached; the collector reached about 1.68 V there.
     - Corner ff_hot added; collector load sized at ff_hot.
     - p1db at ff_hot: vce_peak_v 1.592 V against 1.6 V, met with 8 mV of margin. The peak is at Q1's collector.
   * - R5
     - serious
     - Corners tied rppd, cmim and the HBT together, so they cancelled.
     - Split passives in the locked corners.
     - sp at ss_hot: s21_min_db 12.77 dB, the lowest corner. sp at ff_cold: mu_min 1.000270. Both met; the lowest mu is 1.000183 at ff_hot.
   * - R6
     - moderate
     - The emitter coil's series resistance at DC cut Ic1 by 13 to 18 % against its mirror.
     - QR1's emitter rppd is 24 times R(LE) for the 1:24 mirror, QR2's is 10 times RE2, and each QR has a base rhigh of the same ratio to its ballast.
     - dc at tt: ic1_ma 3.566 against 3.6 (-0.9 %), ic2_ma 6.873 against 7.0 (-1.8 %). Closed.
   * - R7
     - moderate
     - .noise counted the 50 ohm load's noise.
     - Noiseless load (noisy=0) and the source resistor at 290 K in the noise deck.
     - ``make noise-load`` on one netlist at tt: nf_max_db 2.748 dB with the noiseless load, 2.854 dB with its noise. Closed.
   * - R8
     - moderate
     - The model's gain and the gain it was compared with came from the same S21, so s21_error_db read zero for any circuit.
     - Model gain from a short transient; the error compares the Icarus run with an .sp run.
     - CI run of commit 9105b79: s21_error_db 0.019 to 0.029 dB over the six corners. The planted fault model_gain_offset (the model's gain read 1 dB high) fails model_s21 at every corner (0.971 to 0.981 dB). Closed.
   * - R9
     - moderate
     - Drive past P1dB was never simulated; Q2's Vce can reach 1.8 to 2.2 V at +5 dBm.
     - Overdrive sweep to +5 dBm at ff_hot, recorded in the datasheet.
     - Not built yet: ``overdrive`` in signoff/pending.
   * - R10
     - moderate
     - CI time left out that a fault reruns its row at every corner.
     - Faults aimed at short benches, one ramp transient for p1db.
     - One whole ``signoff run`` took about 95 s on 8 cores, the three faults 62 s of it.
   * - R11
     - moderate
     - mu near 0.1 GHz is about 1.00004, so a rounded print can read 1.0.
     - mu in float64, printed with 8 significant digits.
     - tests/test_measure_sp.py checks mu on a network whose mu is known and near 1.00004. Closed.

2. Second review
----------------

Two more cases were found by reading the plan. Each was checked as follows.

.. list-table::
   :header-rows: 1
   :widths: 5 10 30 25 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - P1
     - serious
     - No bench checked the powered-down state. A pull-up too weak for the reference current that the receiver keeps drawing leaves the mirror gate low, and P1 and P2 feed the NMOS clamps.
     - The tran bench holds pd high before release and after re-assertion with iref still drawn, and measures the supply current beyond iref and the gain there. The pull-up is a 20 um by 0.13 um PMOS.
     - Own rows pd_leakage (at most 5 uA) and pd_isolation (at most -20 dB), met at every corner (0.31 uA and -30.8 dB at worst). In the fault run of ``signoff run``, the planted fault weak_pullup, a minimum pull-up, reads 628 uA (ff_cold) to 3814 uA (ss_hot) on the schematic and fails pd_leakage. Fixed.
   * - P2
     - moderate
     - The model would limit 3 dB below P1dB, so its own P1dB would read about 2 dB low.
     - The model's limiting is to follow the transistor compression curve through and beyond P1dB, and its bench is to fail if the model's P1dB differs from the transistors' by over 0.5 dB.
     - The limiter is a tanh that starts with the fitted polynomial's value and slope, fitted from 3 dB below P1dB to the ramp's end. Own row p1db_error (at most 0.5 dB): 0.024 to 0.196 dB over the six corners in the CI run of commit 9105b79. tests/test_model_fit.py shows that a clamp where the fit ends reads over 0.5 dB low. Closed.

3. Departures from the plan's budgets
-------------------------------------

The first cut left the plan's budgets where the rows required it. The departures are listed below with the runs that show them, and the last column says whether each stands after the review of the first cut and the bias rework (sections 4 and 5).

.. list-table::
   :header-rows: 1
   :widths: 15 20 30 35

   * - Item
     - Plan
     - First cut
     - Now
   * - Q1
     - two Nx = 8 devices at 2.5 mA, up to 3.5 mA
     - three Nx = 8 devices at 3.6 mA, for NF at ss_hot (section 3 of doc/failures.rst)
     - Stands. NF at ss_hot is 3.54 dB on the extracted core with the 290 K source (noise at ss_hot), and the third device still carries the margin.
   * - Q2
     - 3.5 mA, up to 5 mA
     - 7 mA with RE2 of 13 ohm and Rf of 160 ohm, for P1dB at the cold corners (section 2)
     - Stands at 7.16 mA at tt, now near constant over temperature (7.00 to 7.21 mA from -40 to 85 C) as two Nx = 5 devices over an rsil RE2 of 11 ohm.
   * - Total current at tt
     - at most 10 mA
     - about 11.4 mA, 13.65 mW in dc at tt against the 16 mW row
     - Grows to 12.5 mA and 15.00 mW at tt, because the stage-1 and stage-2 references now carry 0.3 and 1.4 mA at equal current density. The row holds with 1.0 mW of margin. Over 30 fixed-seed mismatch samples of dc at tt on the extracted core, power runs from 14.40 to 15.49 mW with a sigma of 0.30 mW, so 16 mW lies 3.3 sigma above the typical figure.
   * - Supply power at ff_hot
     - about 15 mW
     - 17.6 mW from ``signoff sim signoff/bohvane.toml dc --corner ff_hot``; the power row is held at tt alone
     - 18.0 mW at ff_hot (dc on the extracted core). The row stays at tt, as the specification states it, and the README gives the worst corner.
   * - PMOS mirror
     - L of at least 0.5 um
     - 16 um by 2 um fingers, 1,520 um of width in all, for P2's headroom (section 4); wake-up from pd takes 92 to 144 ns over the corners
     - Replaced. 8 um by 1 um fingers, 1,440 um in all, a quarter of the doubled gate area (B1); wake-up takes 57 to 100 ns over the six corners on the extracted core (tran, section 4, R24).

4. Review of the first cut
--------------------------

The first cut was read netlist by netlist and re-run outside its benches (300 mismatch samples of sp and dc at tt, 40 of p1db at ss_cold, settled tones, a one-resistor noise deck). Each finding below gives its run now. Unless a row says otherwise, the figures come from ``signoff sim signoff/bohvane.toml BENCH --corner NAME --samples 0`` on the drawn core: the extracted netlist for dc, sp, noise and tran, and schematic transistors with the extracted wiring capacitance for p1db.

.. list-table::
   :header-rows: 1
   :widths: 5 10 30 25 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - R12
     - serious
     - The noise bench's source made noise at 317 K (``temp=16.85`` is taken relative to 27 C in ngspice 45), so NF read about 0.2 dB high.
     - Noiseless source resistor and F = 1 + inoise^2 / (4 k 290 Rs) in measure/noise.py. A second NF at 5.5 GHz from the one-point run's device noise is held to the band run by own row nf_point.
     - tests/test_noise_pad.py runs a matched pad through the same source lines and reads 2.5623, 3.0856 and 3.4928 dB (3.01 dB pad) and 5.3300, 6.1331 and 6.7256 dB (6.02 dB pad) at -40, 27 and 85 C against 2.56, 3.09, 3.49, 5.33, 6.13 and 6.73 dB. The same pad with a 317 K source misses by more than 0.5 dB and the test expects that. nf_point_error_db is 0 at every corner. Closed.
   * - R13
     - serious
     - The ramp read P1dB about 0.1 dB high against settled tones.
     - Ramp kept in CI; ``make p1db-steps`` runs held tones from -21 to -11 dBm.
     - ``make p1db-steps`` gives -15.90 dBm at ss_cold (ramp -15.75), -14.71 dBm at ff_cold (ramp -14.87) and -16.22 dBm at ss_cold_rcbcs (ramp -16.21). The ramp lies within 0.16 dB of the held tones, high at ss_cold and low at ff_cold. Closed.
   * - R14
     - serious
     - Q2 copied the PTAT reference, so P1dB fell 3.7 dB from ss_hot to ss_cold and kept 0.1 dB of settled margin there.
     - Stage-2 mirror at equal density (1:5) with an rhigh reference resistor against an rsil RE2 (section 7 of doc/failures.rst). Stage 1 stays PTAT.
     - dc at tt with ``--at temp``: Ic2 7.00, 7.16 and 7.21 mA at -40, 27 and 85 C on the schematic. p1db: -14.51 dBm at tt, -15.75 at ss_cold, -13.90 at ss_hot, -14.87 at ff_cold, -13.63 at ff_hot and -16.21 at ss_cold_rcbcs. The least settled margin is 1.78 dB (ss_cold_rcbcs, held tones). Closed.
   * - R15
     - serious
     - Both collectors peaked near 1.59 V at the ff_hot P1dB drive.
     - Bypassed rppd drops in both collector feeds (15 ohm for Q1, 8 ohm for Q2, 20 pF each).
     - p1db vce_peak_v: 1.391 V at tt, 1.336 at ss_cold, 1.288 at ss_hot, 1.487 at ff_cold, 1.481 at ff_hot and 1.314 at ss_cold_rcbcs. At most 1.487 V against the 1.55 V aim. Closed.
   * - R16
     - moderate
     - NF margin at ss_hot was thin and S21 peaked near 4.7 GHz, so the top band edge set s21_min and nf_max.
     - Three attempts at centring (section 11 of doc/failures.rst): L1, LB with LC, and LC with C3. Each cost gain at ss_hot or compression, or moved the peak too little.
     - noise at ss_hot: 3.54 dB against the 3.7 dB aim, met. The centring is not done: S21 peaks at 4.28 GHz at tt on the extracted core, and its variation in band is at most 0.99 dB against the 1.5 dB row.
   * - R17
     - moderate
     - mu's minimum sits at the DC-blocked 0.1 GHz end, and nothing showed a growing mode in time.
     - A 10 fC kick into Q2's base after wake-up with the tone off; own row ring_down (at most 3 ns to stay below 1 % of the peak); mu above 1 GHz printed.
     - tran ring_ns: 0.456 ns at tt, 0.458 at ss_cold, 0.357 at ss_hot, 0.452 at ff_cold, 0.445 at ff_hot and 0.465 at ss_cold_rcbcs. sp mu_min_above_1ghz at least 1.0321 (ss_cold_rcbcs). Closed.
   * - R18
     - moderate
     - Supply power at ff_hot was in no document.
     - The README gives it beside typical.
     - dc: 15.00 mW at tt, 18.00 mW at ff_hot. Closed.
   * - R19
     - serious
     - The mirrors were barely degenerated; Ic1 spread 6.9 % and Ic2 4.7 %, and 4 of 40 samples at ss_cold missed -18 dBm.
     - References as two repeated Nx = 1 devices at equal density, Q2 as two Nx = 5 devices, about 80 mV across RE2 and the matched rhigh. Own rows ip1db_mismatch_cold (30 samples at ss_cold, ff_cold and ss_cold_rcbcs), ic1_spread (at most 6 %) and ic2_spread (at most 4 %). Stage 1 gets no degeneration (B3).
     - ``signoff sim ... dc --corner tt --samples 30``: Ic1 4.7 % and Ic2 2.9 % (sigma over mean). ip1db_mismatch_cold in CI: the least of 90 samples (30 at each of ss_cold, ff_cold and ss_cold_rcbcs) is -16.72 dBm against -18 dBm. Stage 1 stays open in part (B3).
   * - R20
     - serious
     - With the core drawn, a patch on cells/ no longer reaches the extracted simulation, so the faults would stop failing.
     - cf_short and weak_pullup patch layout/lna_core.py as well, with ``build = "make gds"``.
     - Fault run of ``signoff run signoff/bohvane.toml``: cf_short_power is caught by the power row (19.89 mW at tt), weak_pullup by pd_leakage at all six corners (1,215 to 6,200 uA), and cf_short_s21 stays a listed miss in signoff/pending. Closed.
   * - R21
     - serious
     - The p1db command got the flat extracted netlist, in which xdut.xcore.xs2.e2 does not exist.
     - benches/p1db.py includes the schematic core and lumps the extracted capacitors onto the schematic's nets; each resistor body's floating net keeps a node of its own; a netlist with no capacitors fails.
     - p1db at tt: 134 capacitors, 1133 fF, with 10 floating resistor-body nets. tests/test_p1db_wiring.py covers the mapping, a capacitor-free netlist and garbled lines. Closed.
   * - R22
     - serious
     - The planned model fault (QR2 at Nx = 2) moves Q2 only 19 %.
     - The fault halves P2 instead, in the schematic and in layout/lna_core.py, with the ramp and the two tones starting at -40 and -60 dBm.
     - Q2 falls to 3.63 mA at tt, but the model's IIP3 falls only to -7.65 to -9.98 dBm, because it lies 9.5 to 12.1 dB above P1dB here, not 9.2 dB. p2_half_iip3 stays a listed miss in signoff/pending, and p2_half_model_ip1db fails model_ip1db at four corners (-19.95 dBm at ss_cold_rcbcs) in the CI run of commit 9105b79 (doc/failures.rst, section 21; section 7, M1).
   * - R23
     - serious
     - The model bench would read other benches' results, which benches do not share.
     - The model bench runs its own simulations.
     - benches/model.py runs its own .sp, .noise and small-signal transient on the extracted core, and its pd release, ramp and two tones on the schematic transistors with the extracted wiring capacitance, in 56 s of CPU a corner. The fault run of the CI run of commit 9105b79 reran it alone for model_gain_offset and both p2_half entries, and every corner gave its figures. Closed.
   * - R24
     - serious
     - A Vbe-over-resistor bias branch would add a self-biased loop with a zero-current state, stack about 1.5 V at -40 C, and slow wake-up.
     - The bias change adds no self-biased branch; every current still comes from the iref pin through the PMOS mirror, so no start-up row applies. It had one review before it was built (section 5). The tran gain window starts 250 ns after pd is released.
     - tran wake_ns: 69.3 ns at tt, 89.4 at ss_cold, 57.3 at ss_hot, 100.1 at ff_cold, 58.7 at ff_hot and 78.2 at ss_cold_rcbcs, so the window starts at least 150 ns after the slowest wake-up. Closed.

5. Review of the bias rework
----------------------------

The bias rework was reviewed before it was built by a reviewer who had no part in it, working from the specification, the plan and the change on a copy of the prototype. The findings and what became of them are below. The prototype figures in the failing cases are the reviewer's, from the schematic with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 5 10 30 25 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - B1
     - serious
     - The doubled PMOS mirror (2,880 um of 2 um gates) woke in about 200 ns at ss_cold and ff_cold; tran stopped with "never settles" there.
     - Mirror fingers 8 by 1 um, a quarter of the gate area (section 13 of doc/failures.rst).
     - tran wake_ns on the extracted core: 69.3 ns at tt, 89.4 at ss_cold, 57.3 at ss_hot, 100.1 at ff_cold, 58.7 at ff_hot and 78.2 at ss_cold_rcbcs. Fixed.
   * - B2
     - serious
     - p1db stopped with "timestep too small" at ff_hot and two hot crossings.
     - Gear integration; the ramp ends at -8 dBm, 6 dB past the highest P1dB, because one ff_cold mismatch sample still stalled at -4.3 dBm with gear (section 9).
     - p1db at every corner and crossing in this section and in doc/crossings.rst. Fixed for the ramp; the overdrive sweep stays open in signoff/pending.
   * - B3
     - moderate
     - Stage 1's mirror has 5 mV of degeneration, and Ic1 spread 7.4 % over 30 samples at tt; Q2 was one instance; power at tt spread 0.47 mW (1 sigma).
     - Q2 became two Nx = 5 devices. Stage 1 keeps no degeneration, because a bypassed emitter resistor makes the base resistance negative (section 8) and a servo would be a new loop with its own review.
     - dc at tt, 30 samples: Ic1 4.7 %, Ic2 2.9 %, power sigma 0.30 mW. Stage 1's part stays open.
   * - B4
     - moderate
     - With bcs resistors at -40 C and 1.14 V, Ic2 fell to 6.29 mA and P1dB to -17.30 dBm, and one of 30 samples read -17.86 dBm; no corner covered it.
     - Corner ss_cold_rcbcs in signoff/bohvane.toml, with the cold mismatch row there; LC at 2.2 nH and 3 % more Ic2 (section 15).
     - p1db at ss_cold_rcbcs: -16.21 dBm, settled -16.22 dBm. Fixed.
   * - B5
     - minor
     - Q2 peaked at 1.554 V at ff_cold's P1dB drive, above the 1.55 V aim.
     - Bypassed drop in Q2's collector feed.
     - vce_peak_v at most 1.487 V. Fixed.
   * - B6
     - moderate
     - One 115 um MIM breaks MIM.g (at most 5625 um2).
     - Four 57.5 um MIMs in parallel for each 20 pF.
     - ``signoff run signoff/lna_core.toml``: zero DRC errors. Fixed.
   * - B7
     - minor
     - P2's junction areas were half its drawn size, the comments gave the old ratios, and unused parameters remained.
     - Junction areas from the finger count, comments rewritten, parameters removed.
     - Read in cells/lna_bias.spice. Fixed.

6. From schematic to extracted core
-----------------------------------

The shift at tt is given below, from ``signoff sim signoff/bohvane.toml BENCH --corner tt --samples 0`` once with ``--schematic`` and once on the extracted core. The schematic here carries no wire loads. p1db refuses a netlist without capacitors, so its figure is given only with the extracted wiring.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Schematic
     - Extracted
     - Shift
   * - S21, least in band
     - 14.947 dB
     - 14.798 dB
     - -0.15 dB
   * - S21 variation in band
     - 0.669 dB
     - 0.864 dB
     - +0.20 dB
   * - S11, greatest in band
     - -16.01 dB
     - -18.31 dB
     - -2.30 dB
   * - NF, greatest in band
     - 2.451 dB
     - 2.416 dB
     - -0.04 dB
   * - mu, least from 0.1 to 20 GHz
     - 1.000469
     - 1.000471
     - +0.000002
   * - mu, least from 1 to 20 GHz
     - 1.0390
     - 1.0398
     - +0.0008
   * - Input P1dB at 5.5 GHz
     - not run
     - -14.51 dBm
     -

On the split-ground design the same comparison at tt reads as below: ``signoff sim signoff/bohvane.toml sp noise --corner tt --samples 0 --schematic`` on commit fb1df83, against the extracted core in that commit's sign-off run. The wiring capacitance now moves the match much more, because the redrawn base planes, feeds and the larger decoupling all load the tanks: the S21 peak moves from 6.08 to 5.36 GHz and S22 from -7.46 to -17.83 dB. The design is centred on the extracted core, so the schematic alone misses S22.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Schematic
     - Extracted
     - Shift
   * - S21, least in band
     - 14.650 dB
     - 16.790 dB
     - +2.14 dB
   * - S21 variation in band
     - 0.709 dB
     - 0.534 dB
     - -0.18 dB
   * - S21 peak
     - 6.077 GHz
     - 5.363 GHz
     - -0.71 GHz
   * - S11, greatest in band
     - -15.70 dB
     - -14.48 dB
     - +1.22 dB
   * - S22, greatest in band
     - -7.46 dB
     - -17.83 dB
     - -10.37 dB
   * - NF, greatest in band
     - 2.600 dB
     - 2.558 dB
     - -0.04 dB
   * - mu, least from 0.1 to 40 GHz
     - 1.0025
     - 1.0025
     - 0
   * - mu, least from 1 to 20 GHz
     - 1.1422
     - 1.1440
     - +0.0018

7. Review of the model
----------------------

The model, its testbench and the model bench were reviewed once built, by a reviewer who had no part in them, working from the specification, the plan and the project on a copy. The reviewer reran the model bench at tt, ss_cold, ff_hot and ss_cold_rcbcs, with and without the stage-2 reference fault, and ran two-tone transients on the transistors outside the project. The findings and what became of them are below. Figures after a fix are from ``signoff sim signoff/bohvane.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_cold_rcbcs --samples 0`` on the design and benches as committed, with ``tests/faults/p2_half.patch`` applied for the faulted ones.

.. list-table::
   :header-rows: 1
   :widths: 5 10 30 25 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - M1
     - serious
     - With P2 at half its fingers, the model's IIP3 at ss_cold_rcbcs read -10.15 dBm only because the figure came from the highest level pair near a slope of 3 (-40 and -35 dBm). The small-signal pairs read -9.98 dBm, which passes.
     - The intercept comes from the lowest pair that holds the slope (section 20 of doc/failures.rst). The iip3 entry of that fault stays as a listed miss, and a second entry fails the model's own P1dB.
     - With the fault, iip3_dbm runs from -7.65 (ff_hot) to -9.98 dBm (ss_cold_rcbcs), so p2_half_iip3 stands in signoff/pending. model_ip1db reads -18.37 dBm at tt and -19.95 dBm at ss_cold_rcbcs, and p2_half_model_ip1db catches the patch in the fault run of ``signoff run``.
   * - M2
     - serious
     - Nothing compared the model's IIP3 with a two-tone on the transistors. At ss_cold_rcbcs and -40 dBm a tone the transistors read -5.63 dBm against the model's -5.07 dBm.
     - The model bench runs two tones at -30 dBm on the schematic transistors with the extracted wiring capacitance (trapezoidal rule, 64 points a period). Own rows iip3_error (at most 1 dB) and iip3_transistors (at least -10 dBm).
     - iip3_error 0.42 (ss_hot) to 0.91 dB (ss_cold), iip3_transistors -3.30 (ff_hot) to -6.40 dBm (ss_cold_rcbcs). The datasheet states the model's optimism. Section 22 of doc/failures.rst gives the step study.
   * - M3
     - moderate
     - In the -40 to 0 dBm sweep of ``make linearity`` at tt the intercept came from -22 and -21 dBm, where the slope comes back through 3, and read -5.41 dBm against -3.45 dBm.
     - The lowest-pair rule of M1.
     - tests/test_measure_twotone.py runs the tt transfer over -40 to 0 dBm and holds the intercept within 0.05 dB of the cubic term's. Closed.
   * - M4
     - moderate
     - signoff/pending, the README, the datasheet and rows R8, R22 and R23 still called the model not built.
     - Pending, README, datasheet and rows R3, R8, R22, R23 and P2 updated from the CI run of commit 9105b79.
     - Closed.
   * - M5
     - minor
     - WAKE_NS and ISOLATION_DB come from the schematic transistors, and the bench comment gave 1.3 ns and about a minute where the reviewer measured 1.48 ns and 77 s.
     - Comment corrected; model_params.txt names the netlist of every parameter, and so does the datasheet.
     - Closed. The tran bench still judges wake-up on the extracted core.
   * - M6
     - minor
     - No test covered the bench's own measurements (gain from the source EMF, NF, wake, S21) or the runner's parameter reading.
     - tests/test_model_bench.py: known gain, S21, NF, wake time and isolation, a cubic's two-tone IIP3, short, missing and garbled files, parameter files.
     - Closed.
   * - M7
     - minor
     - The bench stops, rather than failing a row, when P1dB lies above -10.4 dBm (the ramp ends at -8.4 dBm and the limiter fit needs 2 dB past P1dB) or below about -24 dBm (the reference windows need 15 dB of headroom).
     - Not changed. Every corner lies from -13.6 to -16.2 dBm, and the stage-2 fault at -19.9 dBm. A stop fails the bench's rows in CI. A fault that moved P1dB out of that range would not count as caught, and the range is written here.
     - Open as a known limit of the bench.

8. Review of the landed design: wiring, supply and output
---------------------------------------------------------

The landed design was reviewed for what the capacitance-only extraction cannot see, for the supply as a chip feeds it, and for the output match. The rows below are those findings and what became of them. The change that answered them (on-chip decoupling as a new block lna_decap, every bench fed through a package impedance, the ground redrawn with several gnd pins, the output match retuned) was then reviewed once more before it was drawn, by a reviewer who had no part in it, with the specification, the plan and scratch runs of single benches on a copy. Its findings are D1 to D8. Unless a row says otherwise, the figures are from the clean-clone CI run named in the README, on the extracted core with the lumped coils and 1 nH with 0.1 ohm in the supply. The wiring figures are from layout/wiring.py on that run's GDS, at 85 C.

.. list-table::
   :header-rows: 1
   :widths: 5 10 30 25 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - R28
     - serious
     - Stage 2's ground returned along one 2 um Metal1 rail to the only gnd pin, about 10.9 ohm, as large as RE2.
     - Ground on wide Metal5 and TopMetal1 planes with via arrays straight down, and a gnd pin beside each stage's emitter resistor, each mirror, the bias caps and the decoupling, all one net joined inside the core.
     - Rows wiring_ground_stage1, wiring_ground_stage2 and wiring_ground_decap (at most 0.3 ohm): 0.179, 0.279 and 0.127 ohm. The same measurement on the landed GDS gave 71.1 and 32.8 ohm. Closed.
   * - R29
     - serious
     - Q1's emitter and base straps were fed from one end (emitter 1.9 to 2.2 ohm and 35 pH), and RER1 was scaled to LE alone.
     - Q1's emitter strap centre-fed on TopMetal1 with via arrays, base planes onto C1's bottom plate, RER1 (16.6 ohm) and RE2 (11.27 ohm) scaled to their drawn emitter and ground paths.
     - Rows wiring_q1_emitter (at most 0.5 ohm), wiring_q1_emitter_inductance (at most 30 pH) and wiring_q1_base (at most 0.5 ohm): emitter 0.157 ohm and 2.9 pH, base 0.409 ohm. nf_wired_max at ss_hot: 3.74 dB at ss_hot, 0.04 dB over the 3.7 dB aimed at. Closed.
   * - R30
     - serious
     - Current density over the kit's limits: Q2's 7.2 mA through a 0.6 um bridge into RC2's end (20 times), three Via1 on Q2's emitter, one Via1 for QR2.
     - Straps along every resistor's whole end, via arrays sized at 0.4 mA a via, an own current-density check at the ff_hot currents.
     - Rows wiring_current (no wire, via or contact over its limit, SG13G2 Process Specification section 2.15) and wiring_straps (at most 5 %): no element over its limit, the most loaded at 0.98 of it, and the worst strap 4.43 % of its resistor (RC2). On the landed GDS the worst element carried 21.4 times its limit. Closed.
   * - R31
     - serious
     - No supply decoupling, and every bench fed vcc from an ideal source. With 1 nH and 0.1 ohm in the supply mu fell to 0.88 at tt and 0.52 at ff_cold, and ff_cold oscillated into a band-pass load.
     - lna_decap in the core: 20 pF of cap_cmim direct and 20 pF behind about 10 ohm of rppd. Every bench feeds vcc through 1 nH and 0.1 ohm.
     - mu_min at every corner: 1.0026735 (ss_cold_rcbcs) to 1.0043267 (ss_hot), and at least 1.1712 above 1 GHz. Row ring_down_bandpass (kick into a 5.5 GHz band-pass load at every corner, at most 3 ns): 0.61 to 0.85 ns. A one-off sp at 2 nH kept mu above 1 at tt and ff_cold (1.170 and 1.168 above 1 GHz). The datasheet does not yet state the supply and ground impedance (D2). Closed for the supply.
   * - R32
     - serious
     - S22 was -7.0 dB at tt and -5.96 dB at ss_cold_rcbcs.
     - C3 2.9 pF with LC 1.8 nH, Q2 at 7.8 mA through RER2 of 68 ohm. Own rows s22_max (at most -10 dB) and s12_max (at most -25 dB).
     - s22_max and s12_max at every corner: S22 at most -11.00 dB (ff_cold), S12 at most -32.97 dB (ss_cold). ip1db_mismatch_cold: -17.38 dBm, the least of 90 samples. P1dB at ss_cold_rcbcs: -16.95 dBm, short of the -16.5 dBm aim (doc/failures.rst section 26). Closed for the rows.
   * - R33
     - moderate
     - S21 peaked at 4.28 GHz at tt, so the top band edge set s21_min and nf_max.
     - C2 1.0 pF, which loads the c1 tank less, with L1 at 1.15 nH.
     - Row s21_peak (5.15 to 5.925 GHz at tt): 5.18 GHz. nf_max at ss_hot: 3.59 dB (aim 3.7 dB with the wiring counted: 3.74 dB at ss_hot, 0.04 dB over the 3.7 dB aimed at). Closed.
   * - R39
     - moderate
     - CI took 36 min, 28 of them the weak_pullup fault rerunning the 520 ns tran bench at six corners.
     - A 12 ns pd bench carries pd_leakage and pd_isolation, and weak_pullup is aimed at it. The tran bench keeps wake-up, power-up gain, the 50 ohm kick and the re-assertion (own row pd_reassert), and no fault reruns it.
     - Clean-clone CI time: 21 min 12 s on 8 cores (commit 97f8cb7), against 31 to 36 min before. weak_pullup fails pd_leakage. Closed.
   * - R40
     - serious
     - Q1's base was fed through one 2 by 2 via stack from Metal5 to Metal1 (10.3 to 12.7 ohm), Q2's base likewise (about 9 ohm).
     - Via arrays on every signal, bias and ground path, base planes fed from their centres.
     - wiring_q1_base and wiring_q2_base (at most 0.5 ohm): 0.409 and 0.395 ohm. The wired bench adds every measured path at the device terminals of the extracted core: s21_wired_min 13.15 dB at ss_hot, nf_wired_max 3.74 dB at ss_hot, 0.04 dB over the 3.7 dB aimed at. Closed.
   * - D1
     - serious
     - lna_decap entered the core's schematic before its drawing. The extracted netlist then kept geometric net names, so p1db stopped at tt and the tran bench's kick landed on a floating b2.
     - The block drawn in the same change. Its damped squares share one node, which the extraction names after the schematic.
     - p1db, model and tran at every corner on the drawn core in the CI run. Closed.
   * - D2
     - serious
     - The decoupling does not cover a common ground inductance: with 1 nH in the supply, mu fell to 0.988 at ff_cold with 0.45 nH of ground and 0.943 with 0.5 nH (sp, scratch copy).
     - The datasheet must state the ground inductance the IP is signed off with (at most 0.3 nH, from several bond wires or down-bonds) and the supply impedance.
     - Not done here. The ground stays ideal in every bench, and a sweep of supply and ground inductance is planned as a make target outside CI. Open.
   * - D3
     - moderate
     - Read at rfout, the ring-down with a series band-pass load never settles, because rfout has no DC return but the ESD diodes.
     - The ring is read across the load resistor (doc/failures.rst section 28).
     - ring_down_bandpass at every corner: 0.61 to 0.85 ns. With the decoupling taken out of a scratch schematic the same bench fails at ff_cold. Closed.
   * - D4
     - minor
     - The first damping resistance, about 4 ohm, left the supply anti-resonance at 24.5 ohm with 1 nH, and the comment gave the wrong frequency.
     - About 10 ohm (four 41 ohm rppd in parallel), comment corrected.
     - AC runs of the supply network outside signoff: 16.5 ohm at 1 nH, 25 ohm at 2 nH. Closed.
   * - D5
     - moderate
     - The planned match values (L1 0.95 nH, LC 1.6 nH, C3 2.4 pF) gave S11 of -9.98 dB and S22 of -9.07 dB at ff_hot and 11.30 dB of S21 at ss_hot on the schematic.
     - C2 1.0 pF with L1 1.15 nH, C3 2.9 pF with LC 1.8 nH (R32, R33).
     - s11_max, s22_max and s21_min at every corner, plain and wired (R32, R40). Closed.
   * - D6
     - moderate
     - The route from the coils' vcc ends to the decoupling is not extracted: 0.1 to 0.3 nH in series with the decoupling moved S22 at tt by 0.6 to 1.1 dB (scratch sp).
     - The decoupling sits under the TopMetal1 supply bus that carries the vcc pin, and the coils reach the same pin.
     - No run adds the route's inductance. Open as a known limit; the coils' own placement is outside the core.
   * - D7
     - moderate
     - The wiring rows take typical via and sheet resistance at 85 C at every corner. With the kit's maximum via resistance (20 against 9 ohm) a path at 0.5 ohm reaches about 1.1 ohm.
     - None in this change. The wired bench takes the measured network at each corner's temperature with typical values.
     - Not run with maximum values. Open.
   * - D8
     - minor
     - The several gnd pins pass LVS only if joined inside the core, and the ground figures assume that every pin is tied to one low-impedance ground.
     - The pins are joined inside the core (LVS match). The datasheet's pin table must say that every gnd pin is connected.
     - lna_core LVS in the CI run. The datasheet statement is not written yet. Open for the datasheet.

Of the review's smaller points, the compression ramp now starts at -40 dBm, the cq2 to C3 line is short with C3 beside Q2's collector plane, the vcc bus is TopMetal1, and the comment on CC2's devices is corrected. Not done: QR1 still sits at the left end of Q1's row, about 38 um from Q1's centroid, no HBT has a dummy, and CC1's and CC2's bottom plates stay over bare substrate, because a grounded plane under them would add several times their 130 fF to the collector nodes. P2's headroom stands in signoff/pending (doc/failures.rst section 27).

9. Review of the landed design: model, set-up and datasheet
-----------------------------------------------------------

The same review of the landed design found the rows below in the model, in the set-up a new user meets and in the datasheet. No circuit or layout changed to answer them, so no design review before building was needed. Unless a row says otherwise, the figures are from the clean-clone CI run of commit 9ced0ab (``.ci/run`` under ``env -i`` with an empty HOME, 17 min 27 s on 8 cores), whose model bench ran at all six corners. The model's wake-up and compression come from the schematic transistors with the extracted wiring capacitance, and its gain, noise figure and S21 from the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 10 30 25 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - R34
     - serious
     - The model's wake-up rose at once as 1 - exp(-t/31.9 ns), while the transistors stay about 44 dB down for about 35 ns after pd is released. At 25 ns the model was 38 dB above them, and only the 1 dB point was checked.
     - A dead time followed by the step response of two equal poles, both fitted by the model bench to the transistors' pd release, with the pd-high path in the fit (doc/failures.rst section 34). The testbench holds the model's envelope against the transistors' at 25, 50, 75 and 100 % of their wake time and at 50 and 90 % of the dead time: within 3 dB where the transistors are within 20 dB of their on gain, and at least 20 dB below it elsewhere.
     - Row model_failures (0) at every corner, six points checked at each. At tt the model reads -49.5, -49.5, -24.3 and -1.17 dB at 17.7, 35.5, 53.2 and 70.9 ns where the transistors read -49.2, -42.2, -22.8 and -1.00 dB. Closed.
   * - R35
     - serious
     - The model's IIP3 lay 11.1 to 11.2 dB above its P1dB against the transistors' 9.8 to 10.0 dB, so its IM3 was 1.5 to 1.8 dB low at -30 dBm a tone.
     - A3 fitted alone to the compression ramp's small-signal end, from -40 dBm to 6 dB below P1dB, A5 after it with A3 held, and the compression ramp of the model and p1db benches on the trapezoidal rule (doc/failures.rst sections 31 to 33).
     - Row iip3_error tightened from 1 dB to 0.5 dB: 0.109 (ff_hot) to 0.351 dB (ss_cold). iip3 (model) is at least -6.43 dBm and iip3_transistors at least -7.18 dBm, both at ss_cold_rcbcs. Closed.
   * - R36
     - serious
     - A new user could not get the model's parameters: no set-up step in the README, the model bench outside ``make sim``, ``make touchstone`` and ``make linearity`` failing after it, and defaults with 18 dB too much pd isolation.
     - ``make sim`` and ``make test`` build their own venv under build/. ``make sim`` runs every bench at tt, the model bench included, side by side. The targets that read results take the newer run of either and name it. The defaults and model/sample_params.txt are written by model/defaults.py from the typical corner of a sign-off run.
     - ``make sim`` on a fresh clone under ``env -i`` with an empty HOME (6 min 11 s with other simulations on the machine), and on main at 8a21ba2 (5 min 0 s, the venv rebuilt, machine otherwise idle). ``make touchstone``, ``make linearity`` and ``make plots`` after it. tests/test_measure_runs.py and tests/test_model_defaults.py. The defaults come from this run's tt: ISOLATION_DB -33.17 dB against the transistors' -33.22 dB (pd bench), model P1dB -14.95 dBm against the transistor ramp's -15.00 dBm. Closed.
   * - R37
     - moderate
     - The model carried gain and NF at 5.5 GHz, while the band's worst is at its top edge, so a cascade from the model read 4.92 dB against the datasheet's 5.25 dB at ss_hot.
     - Gain and NF at 5.15, 5.5 and 5.925 GHz in the model, applied at its channel frequency CHANNEL_GHZ. The gains come from one transient with three tones, not from the S21 they are held against.
     - Own row model_edge_s21 (model gain against extracted S21 at each band edge, at most 0.5 dB): at most 0.058 dB (ss_cold_rcbcs). At ss_hot the extracted S21 is 14.09 and 13.39 dB at the band edges. Closed.
   * - R38
     - moderate
     - The datasheet had no absolute maximum ratings, no ESD statement and no S12, and its S-parameters and Touchstone files included the benches' ESD pair without saying so.
     - Ratings and recommended operating conditions, each in a table, an ESD statement with the sp bench at tt with and without the pair (``make esd``), S12, K and the magnitude of delta beside mu at every corner, the pad pair and the supply and ground impedance in every Touchstone header, gain, NF and P1dB against temperature (``make temperature``), the supply and ground sweep (``make supply``), and the receiver cascade at both band edges.
     - doc/datasheet.rst sections 2.2 to 2.4, 3.4, 4, 5, 6.2 and 6.5, with tests in tests/test_measure_sp.py, tests/test_measure_touchstone.py and tests/test_datasheet_tables.py. K is at least 3.0456 (ss_cold) and the magnitude of delta at most 0.9804 (ff_cold). The survival input is -11.9 dBm (``make overdrive`` at ff_hot, Q1 at 1.6 V). Closed.

``make supply`` also answers part of D2 (section 8): with 0 to 3 nH in the supply mu stays above 1 from 0.1 to 20 GHz at tt and ff_cold, and with up to 0.4 nH of common ground as well. With 0.45 nH it falls to 0.973 at ff_cold, and with 0.5 nH to 0.916 at ff_cold and 0.992 at tt. The datasheet states 0.4 nH as the ground limit, every bench still has an ideal ground, and the item stays in signoff/pending.

Refitting the cubic term showed that the compression ramp's Gear integration put the transistors' P1dB 0.13 to 0.21 dB high against the trapezoidal rule, which matched a run at reltol 1e-6 and half the step within 0.002 dB at tt (doc/failures.rst section 32). The p1db bench's ramp, which the locked rows ip1db and vce_peak read, now runs on the trapezoidal rule as well. In the CI run ip1db is at least -17.14 dBm (ss_cold_rcbcs), where Gear read -16.95 dBm, vce_peak at most 1.534 V (ff_hot), and ip1db_mismatch_cold at least -17.56 dBm. The held tones of ``make p1db-steps`` and ``make overdrive`` keep Gear, and the settled-tone check of doc/crossings.rst has not been run again on the trapezoidal ramp.

10. Review of the wired and decoupled design
--------------------------------------------

The landed design with its wiring redrawn, its on-chip decoupling and a package in the supply was reviewed once more, by a reviewer who had no part in it, for the ground a package gives, the reference's tolerance, the wiring's maximum resistance and the documents. The rows below are its findings and what became of them. The stage-2 mirror change and the ground split were settled on scratch runs before they were built; the split's own review is section 11. Unless a row says otherwise, the figures are from the clean-clone CI run named in the README, on the extracted core with the lumped coils, vcc through 1 nH and 0.1 ohm, and vss and vss_in each through 0.3 nH and 0.02 ohm.

.. list-table::
   :header-rows: 1
   :widths: 5 10 30 25 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - R55
     - serious
     - Every bench had an ideal ground. With a common 0.5 nH between die and board, mu fell to 0.917 at 19.7 GHz at ff_cold, and mu was judged only to 20 GHz.
     - The 0.917 was a mode of the pad pairs alone, because ngspice took the core's ground port gnd as the global ground (doc/failures.rst section 40). The core's ground is now vss. Behind one common ground the amplifier holds only to 0.06 nH (section 41), so the ground is split: vss_in takes LE's return, LB's substrate and the input pad pair, vss the core, each through 0.3 nH and 0.02 ohm in every bench, with LE at 0.1 nH and LB damped (section 42). The sp bench sweeps to 40 GHz, with the own row mu_wide_min. A series rppd at Q2's base moved mu by at most 0.018 and was not built.
     - mu_wide_min at every corner of the sign-off run; ``make supply`` over the supply and both ground pins at tt and ff_cold; the core's own rows core_s11_max and core_mu_wide_min. The 0.5 nH aim holds on vss (with vss_in at 0.3 to 0.4 nH), not as a common ground. Input P1dB now misses at the cold corners (section 45) and the split's review findings G2 to G7 are open, both in signoff/pending.
   * - R56
     - serious
     - Power at tt was 15.85 mW against 16 mW with every current a fixed ratio of iref, so iref 1 % high failed the power row. The bias branches drew 1.8 mA.
     - The stage-2 mirror runs at 1:8.6 (P2 90 fingers, RER2 133 ohm, RBR2 7.1 kohm), so the branches draw about 1.3 mA with Ic2 within 1.4 % of before. A higher ratio spread Ic2 over process and temperature (doc/failures.rst section 44). Own row power_iref_high (dc bench at tt with iref_scale 1.05, at most 16 mW). ``make crossings`` runs iref 5 % low and high where each row is least and writes doc/crossings.rst.
     - power at tt 15.15 mW and power_iref_high 15.90 mW in the sign-off run, with P1 at 28 fingers after LE shrank (doc/failures.rst section 46). ``make crossings`` on commit 448dccf: every row that holds at nominal holds at iref 5 % high, but at 5 % low nf_wired_max misses at ss_hot (4.017 dB) and ip1db at ff_cold (-18.11 dBm), so the stated range is 0 to +5 % and iref_range stands in signoff/pending. p2_headroom reads 0.122 V at ss_cold and stays pending.
   * - R57
     - minor
     - The README said peak Vce stays well inside the rating, drew the stage-2 mirror as 1:5, lna_bias.spice gave P2 0.14 V, and bohvane.toml said ff_hot draws about 18 mW.
     - Each rewritten from the runs of this design.
     - Read in README.md, cells/lna_bias.spice and signoff/bohvane.toml. Closed.
   * - R58
     - minor
     - Cex's path, which moves NF most, had no wiring row, and the wiring took only the typical via resistance.
     - Own rows wiring_cex_emitter and wiring_cex_base (at most 1 ohm, from the wired bench's 0.1 dB of NF an ohm). Every wiring row and the wired bench take the worse of the typical and the maximum via resistance of the SG13G2 Process Specification, section 2.14. Feeds, base feeds and RC2's straps that missed at the maximum were redrawn (doc/failures.rst sections 38 and 39). The base-feed figures stay square counting, which reads 1.6 to 1.8 times a fine mesh, and the README says so.
     - Wiring rows and wired bench in the sign-off run. Closed.

11. Review of the split package ground
--------------------------------------

The package ground that every bench gained first left the die on the board's ground, because ngspice takes a node named gnd as the global ground (doc/failures.rst section 40). With the core's ground renamed, a common ground held mu above 1 only to 0.06 nH (section 41), so the ground was split before it was built: LE's return and the input pad pair on a pin of their own, vss_in, and the core on vss, each through its own bond wires. The plan was reviewed once before it was built, by a reviewer who had no part in it, working from the specification, the plan and scratch copies of the extracted sp decks at tt and ff_cold (LE 0.4 nH, LB 1.7 nH, 0.3 nH and 0.02 ohm a pin). Its findings are below. The built split adds 150 ohm in series with 18 fF across LB and takes LE to 0.1 nH (section 42).

.. list-table::
   :header-rows: 1
   :widths: 5 10 30 25 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - G1
     - serious
     - The split as planned is unstable at ff_cold: mu 0.953 to 20 GHz and 0.764 at 22.5 GHz to 40 GHz, 0.887 at tt. Lower LE makes it worse (0.544 at 0.1 nH). The mode lives on the core pin.
     - The mode is a Colpitts loop of Q1 with LB and both pins. 150 ohm with 18 fF across LB spoils LB's Q there, and LB's substrate terminal goes to vss_in.
     - Row mu_wide_min at every corner in the sign-off run; ``make supply`` sweeps both pins at tt and ff_cold. At tt and ff_cold mu stays above 1 to 40 GHz with 0.2 to 0.6 nH on vss_in and up to 0.5 nH on vss, and S11 stays below -10 dB with 0.3 to 0.4 nH on vss_in and up to 0.5 nH on vss. Closed.
   * - G2
     - serious
     - The two wires are independent in the benches. With coupling k = 0.3 between them mu is 0.697 at 5.975 GHz and S11 -6.5 dB at ff_cold. A shared 0.05 nH of board gives mu 0.676 to 40 GHz.
     - Not built. The datasheet states that the pins take separate wires to separate board vias and that no coupling or shared board inductance was simulated.
     - Open in signoff/pending (ground_split).
   * - G3
     - serious
     - Both pins bonded to one 0.3 nH wire oscillate: S11 +6.18 dB and mu -0.214 at 5.975 GHz at ff_cold. 5 to 20 ohm in series with Q2's base leaves mu at -0.21.
     - The pin table says the pins never share a wire, pad or paddle. No row holds it.
     - Open in signoff/pending (ground_split).
   * - G4
     - serious
     - An ESD discharge across the grounds runs through Q1. With rfin pulled below vss and the other pins open, 100 mA leaves rfin at -5.09 V; at 0.4 A Q1's Vce reaches 2.71 V. vss_in driven 100 mA above vss reverse-biases Q1's base-emitter junction by 2.32 V.
     - A back-to-back diode pair between vss and vss_in on the die. Not built: it costs stability (mu 0.824 to 20 GHz at ff_cold in the review's deck) and needs its own study.
     - Open in signoff/pending (ground_split).
   * - G5
     - moderate
     - The kit's ESD diodes take the p-substrate as their VSS terminal, and the core's ties are on vss, so on silicon vss_in and vss are joined through the substrate. A resistor of 5, 20 or 50 ohm between the grounds gives mu -0.29, 0.13 and 0.61.
     - Not built. The benches show an isolation in metal that the die does not have.
     - Open in signoff/pending (ground_split).
   * - G6
     - moderate
     - Stage 1's current follows a DC offset between the pins, since QR1 sits on vss and Q1's emitter on vss_in: Ic1 moves -9.6 and +10.1 % at +5 and -5 mV.
     - Not built. The datasheet states the offset limit (1 mV for 2 %).
     - Open in signoff/pending (ground_split).
   * - G7
     - moderate
     - The benches put wires on the ground pins but none on rfin and rfout. 0.3 nH at each signal pin moves S11 at ff_cold from -9.42 to -12.22 dB.
     - Not built. The datasheet states that rfin and rfout are taken at the pads.
     - Open in signoff/pending (ground_split).
   * - G8
     - moderate
     - The rename alone makes the amplifier oscillate behind a common ground, and signoff/lna_core.toml still passed, since it held only a gain row.
     - The rename and the split landed together. Own rows core_s11_max and core_mu_wide_min in signoff/lna_core.toml.
     - The core's sign-off in the sign-off run. Closed.
   * - G9
     - minor
     - LB's substrate terminal on vss reads S11 -7.79 dB at ff_cold, and stage 1's decoupling on vss_in mu 0.269.
     - LB's substrate terminal on vss_in, vcc decoupled to vss.
     - cells/lna.spice. Closed.
   * - G10
     - minor
     - One ground parameter in board.py and the decks, ``make esd`` with esd=0 also removes the input pair from vss_in, p1db.py names the bench's die node apart from board.py, and the README and datasheet describe an ideal ground.
     - A second deck parameter lground_in, the documents rewritten. ``make esd`` still removes both pairs, which its text states.
     - tests/test_board.py; README and doc/datasheet.rst. Closed but for the esd note.
   * - G11
     - moderate
     - Found after this review: the package ranges of datasheet section 2.3 fail S11, mu, noise figure and input P1dB at their ends.
     - The datasheet names the failing ends.
     - doc/datasheet.rst sections 2.3 and 6.5; no rerun.
