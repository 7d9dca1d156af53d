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
     - p1db at every corner: -15.58 dBm at tt, -17.79 dBm at ss_cold, -17.67 dBm at ff_cold, all met with 0.2 dB of margin at the worst. The model's IIP3 at the cold corners is open until the model exists.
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
     - Not built yet: the model and its 1 dB gain-offset fault stand in signoff/pending.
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
     - Not built yet: the rule stands in the ``model`` row of signoff/pending.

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
     - Replaced. 8 um by 1 um fingers, 1,440 um in all, a quarter of the doubled gate area (B1); wake-up takes 56 to 98 ns on the schematic and 69 to 89 ns on the extracted core at the corners run so far.
