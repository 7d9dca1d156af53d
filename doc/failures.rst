Bohvane design failures
=======================

Each failure met while sizing the amplifier is kept here with its cause and fix. Sections 1 to 6 are from the first cut, sections 7 to 17 from the bias rework and the drawn core, sections 18 to 22 from the overdrive record and the model, sections 23 to 30 from the wiring, the supply and the output match, and sections 31 onward from the model's wake-up, IM3 and band edges and the datasheet's runs. Unless a section says otherwise, its figures are from the project's benches run on the schematic at the corner named, by ``signoff sim signoff/bohvane.toml BENCH --corner NAME`` on the design as it stood then, or by the same decks in scratch sweeps that were not kept.

1. Gain peaked below the band
-----------------------------

The first sizing (L1 of 3 nH, LC of 3 nH, C3 of 0.45 pF) gave S21 of 15.1 to 16.1 dB in band at tt, with its peak near 3.6 GHz and S22 of -3.8 dB. L1 resonated the stage-1 collector far below 5.5 GHz, and the output L match presented too high a resistance. L1 was cut to 1.3 nH, LC to 1.8 nH and C3 raised to 1.0 pF, which centred the gain in band with a ripple under 0.6 dB at tt.

2. Input P1dB 3.7 dB short at typical
-------------------------------------

With Q2 at 3.5 mA the p1db bench gave -19.2 dBm at tt, against a typical target of -15.5 dBm. The output stage ran out of current: output P1dB was -6.2 dBm. Q2 was raised to 7 mA with 13 ohm of emitter degeneration and Rf set to 160 ohm, which gave -15.6 dBm at tt and -17.8 dBm at ss_cold.

3. Noise figure over 4 dB at ss_hot
-----------------------------------

With Q1 as two Nx = 8 devices at 2.5 mA the noise bench gave 3.75 dB at tt and 5.1 dB at ss_hot, at the top of the band. Q1's rb and re at the wcs HBT and 85 C, and stage 2 behind too little stage-1 gain, took most of it. Q1 became three Nx = 8 devices at 3.6 mA with Cex at 0.4 pF, which gave 2.75 dB at tt and 3.81 dB at ss_hot.

4. Stage-2 mirror short of headroom
-----------------------------------

With 4 um by 1 um PMOS fingers and a 3 kohm RB2, dc at tt gave ic2_ma 6.49 against 7.0 (-7 %), and about 16 % low at ss_cold. Q2's base sits at its Vbe plus the drop across RE2, so P2 had under 0.2 V across it. The PMOS fingers became 16 um by 2 um, RB2 0.87 kohm and RE2 13 ohm in place of 16 ohm, which brought ic2_ma to 6.87 (-1.8 %).

5. Shorted Cf not caught by S21
-------------------------------

The planted fault that shorts Cf was meant to fail s21_min. With Cf shorted, Rf pulls Q2's base up towards its collector and Q2 runs at 14.7 mA, so S21 rises to 15.1 dB at tt and s21_min still passes. The fault stays in with that target as a listed miss, and a second entry with the same patch fails the power row (23.0 mW at tt).

6. Noise sources with spaces in their names
-------------------------------------------

The OSDI resistor models name their noise sources with spaces, so a wrdata header of all noise vectors could not be split into names. The contribution run writes an ASCII rawfile instead, whose variable list is tab-separated.

7. Stage-2 bias followed the PTAT reference
-------------------------------------------

Q2 copied the PTAT reference through a 1:10 mirror, so Ic2 ran from 5.15 mA at ss_cold to 8.40 mA at ff_hot, and input P1dB fell 3.7 dB from ss_hot to ss_cold (-17.79 dBm there). The stage-2 mirror now sets Ic2 by a resistor ratio. RE2 is an rsil (+3100 ppm/K) and QR2's emitter resistor an rhigh (-2300 ppm/K), so the ratio falls as the reference rises. Four attempts led there, each judged by dc over the corners:

- rppd against rsil, with QR2 at a quarter of Q2's current density: Ic2 at ss_cold was 0.84 times its tt value. The rppd term is too weak, and P2 loses 5 % with 0.15 V across it.
- rhigh alone at the same density ratio: Ic2 fell to 4.8 mA at ss_hot (rhigh bcs against rsil bcs). An rppd and rhigh mix held temperature, but the fast HBT then gave 17 % more Ic2 than the slow one at the same supply. At a quarter of Q2's density, Q2's internal re and rb drops enter the mirror and move with process, and Vce2 reached 1.600 V at the ff_cold P1dB drive.
- QR2 as two Nx=1 devices at Q2's density (1:5, P2 at 1.4 mA) with rhigh alone: Ic2 is 7.00, 7.16 and 7.21 mA at tt and -40, 27 and 85 C. This is the design.
- After the bias review found the bcs cold corner (section 15), a fifth of QR2's emitter resistance was made rppd, to narrow the gap between rhigh's and rsil's process spreads. It gained 0.07 dB of P1dB there beyond what a larger LC gave, so it was dropped to keep the layout's one resistor.

8. Bypassed emitter resistor on stage 1
---------------------------------------

A 28 ohm rppd bypassed by 15 pF between Q1's emitters and e1 was tried for 100 mV of degeneration in the stage-1 mirror. sp at tt gave mu of -1.07 and S11 above 0 dB from 0.7 to 2 GHz. Below the series resonance of LE with the bypass capacitor the emitter looks capacitive, and through the transistor's current gain that reflects a negative resistance of several hundred ohm into the base. An emitter resistor on the reference side alone was tried next. With QR1 at a sixth of Q1's density, Ic1 then depended exponentially on that resistor and ran from 3.1 to 4.8 mA over the corners. Stage 1 therefore keeps equal density and no DC degeneration of its own, and its mirror matches through two repeated reference devices.

9. Compression ramp stalled in overdrive
----------------------------------------

With L1 at 1.5 nH, and later with the collector feed drops, ngspice stopped the p1db ramp at ff_hot with "timestep too small" in Q1 at about -5.5 dBm of input, 8 to 9 dB past compression. With gear integration the ff_hot ramp ran to -4 dBm, but one of the 30 mismatch samples at ff_cold still stalled in Q2 at -4.3 dBm. The ramp now uses gear and ends at -8 dBm, 6 dB past the highest P1dB of any corner. Drive beyond that is the overdrive sweep's, which must deal with the stall.

10. Collector swing near the rating
-----------------------------------

With the temperature-compensated stage 2, the P1dB drive at the fast corners rose and Vce peaked at 1.581 V (Q1, ff_hot) and 1.565 V (Q2, ff_cold). A bypassed rppd drop in each collector feed (15 ohm with 20 pF for Q1, 8 ohm with 20 pF for Q2) lowers both DC collector voltages by 40 to 70 mV, and the peak fell to 1.475 V at worst (ff_cold).

11. Response centred below the band
-----------------------------------

S21 peaked near 4.8 GHz at tt on the schematic prototype, so the top band edge sets s21_min. Three attempts to move the peak were judged by sp (and noise for the first two) at ss_hot and tt:

- L1 at 1.15 nH centred the response (ripple 0.37 dB) but cost 0.4 dB of S21 and 0.15 dB of NF at ss_hot, because the stage-1 load is the coil's own loss resistance.
- LB at 1.6 nH and LC at 1.5 to 1.6 nH moved S21 by 0.1 dB, cost 0.3 to 0.45 dB of P1dB and, with LB, 1 dB of S11 at ff_hot.
- With the final bias, LC from 1.6 to 2.2 nH against C3 of 0.8 to 1.0 pF moved the schematic peak from 4.95 to 4.55 GHz at tt and the least in-band S21 at ss_hot by 0.25 dB at most (``signoff sim ... sp --schematic``, no wire loads).

L1 and LB stay as in the first cut. LC went the other way, to 2.2 nH, which gave 0.2 dB more P1dB at the bcs cold corner for 0.09 dB of S21 at ss_hot. On the extracted core the peak sits at 4.28 GHz at tt and 4.25 GHz at ss_hot, 1.35 dB and 1.45 dB above the top band edge (sp of the CI run), against 4.60 GHz at tt on the schematic without wire loads. In that extraction the collector nodes cq and cq2 carry 168 and 175 fF, the most of any signal net, and the 20 pF feed bypasses join them there. The response is not centred.

12. Mismatch spread set by the transistors' area
------------------------------------------------

Repeating the references barely moved the spread at first. Over 30 fixed-seed samples at tt, Ic1 spread 6.5 % and Ic2 4.3 % (sigma over mean). With the resistors' mismatch turned off the spread stayed near 5 %, and with the transistors' turned off it fell to 1.2 % and 0.6 %. The kit draws a 10 % area deviation per npn13G2 instance whatever its Nx. Q2 became two Nx=5 devices, which gave 3.3 % on one sample set. Stage 1 has no degeneration to divide its share (section 8).

13. Wake-up slowed by the larger PMOS mirror
--------------------------------------------

The 1:5 stage-2 mirror doubled P2, and the PMOS mirror grew to 2,880 um of 2 um gates. Only the reference current pulls that gate down after pd is released, and the bias review measured wake-up near 200 ns at ss_cold and ff_cold against a gain window 160 ns after release. The fingers became 8 by 1 um, a quarter of the gate area at the same W/L, and tran gave 56 to 98 ns over the corners on the schematic.

14. One MIM over the kit's area rule
------------------------------------

The 20 pF collector-feed capacitors were first one 115 um cap_cmim each. The kit allows at most 5625 um2 in one MIM (MIM.g), so each is four 57.5 um devices in parallel, in the schematic and in the layout.

15. Compression least at a corner the locked ones miss
------------------------------------------------------

rhigh spreads further than rsil over process, so with bcs resistors Ic2 is about 13 % below its value with wcs. At ss, 1.14 V and -40 C with bcs resistors and capacitors, P1dB was 0.3 to 0.6 dB below ss_cold, and one of 30 mismatch samples read -18.14 dBm. That case is now corner ss_cold_rcbcs of signoff/bohvane.toml, with the cold mismatch row run there too, and LC at 2.2 nH (section 11) with 3 % more Ic2 brought it back above the row.

16. Compression bench stopped on resistor-body nets
---------------------------------------------------

The first p1db run on the extracted core stopped with "capacitor cw2 on net net_41_7_5, which the schematic does not have". Magic gives each resistor's body a net of its own, named by its position and tied to ground by a 1e15 ohm Rfloat line, and the bench refused any net that the schematic lacks. Such a net now keeps a floating node of its own with its Rfloat tie, as the other benches simulate it, and any other unknown net is still refused. At tt the bench then lumped 134 capacitors, 1133 fF in all, with 10 floating body nets.

17. Held tones stopped short of the compression point
-----------------------------------------------------

``make p1db-steps`` held tones from -21 to -15 dBm, and at ff_cold the gain had not yet fallen 1 dB at -15 dBm, so the run failed. The reworked bias compresses later there (-14.7 dBm). The held levels now run to -11 dBm. The same target first lacked ``--samples 0`` and ran the 30 mismatch samples of the cold-corner row at every level; it now runs the nominal corner alone.

18. Compression ramp into overdrive
-----------------------------------

The overdrive record needs drive to +5 dBm at ff_hot and ss_cold, 13 dB past the end of the ramp of section 9. The attempts below were scratch runs of the p1db bench's own decks on the present design, and their data were not kept.

- The ramp with its stop moved to +5 dBm ran to the end with gear at ff_hot, ss_cold and ff_cold, and with the trapezoidal rule at ff_hot. Over the 30 mismatch samples of the CI run at ff_cold and the 30 at ss_cold, one (ff_cold sample 9) stopped in Q2 with "Timestep too small; time = 1.88909e-07, timestep = 7.1025e-24: trouble with xdut.xcore.xs2.xq2a", at the ramp's last point. Held tones at +4 and +5 dBm with the same sample ran through.
- ngspice 45 already runs gear at second order (MaxOrder = 2), so maxord=2 changes nothing.
- With reltol tightened from the bench's 1e-4 to 1e-6, the held tone at +5 dBm at ff_hot stopped in Q2 within its first 1.5 ns with the same message. Neither rshunt=1e9, gmin=1e-10 nor a sixteenth of the bench's maximum step moved the stall. reltol of 1e-4 and 1e-3 ran through.

A stall in one long transient loses every level after it, so ``make overdrive`` holds one tone a level instead. Each tone starts from the operating point with the 2 ns soft start of ``make p1db-steps``, at -36 dBm and from -21 to +5 dBm in 1 dB steps. A level that stops ngspice is run again with the next of three settings, and a level that stops with all three is printed as failed with the reason. The settings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Setting
     - Options
     - Maximum step
   * - gear
     - method=gear, as the ramp and the held tones
     - a 32nd of a period
   * - gear-step4
     - method=gear
     - a 128th of a period
   * - gear-step4-reltol3
     - method=gear reltol=1e-3
     - a 128th of a period

A level run with a later setting has its compression taken against the -36 dBm tone run with that same setting, because the settings disagree on the small-signal gain. A scratch run whose first setting was the stalling reltol of 1e-6 checked this path: +5 dBm stopped there, ran with gear, and was compared with a -36 dBm tone run again with gear. In the run of ``make overdrive`` every level at both corners ran with the first setting.

Deep in compression the figures depend on the integration. At ff_hot, gear with maximum steps from a 32nd to a 512th of a period, reltol from 1e-3 to 1e-6 and the trapezoidal rule at a 128th gave a gain from 12.96 to 13.14 dB at -11 dBm and from -2.8 to -3.5 dB at +5 dBm, and Q1's peak Vce from 2.43 to 2.62 V at +5 dBm. The small-signal gain at -36 dBm was 15.27 dB with the bench's step and reltol, 15.32 dB with reltol at 1e-5, and 15.38 dB with every finer step, which is gear's damping at 32 points a period. Q1's peak Vce at -11 dBm stayed between 1.555 and 1.563 V, which moves the 1.6 V crossing by about 0.15 dB. The harmonics of a clipped collector also leak into the fundamental fitted on the simulator's uneven points, by 0.07 dB at +5 dBm with seven harmonics, so the overdrive table fits fifteen.

19. Extracted pd release too slow for the model bench
------------------------------------------------------

The model bench first ran its pd release, a -30 dBm tone over 170 ns at 20 points a period, on the extracted core with the lumped coils. At tt that run took 77 s, because the PMOS mirror is extracted finger by finger, and the whole bench must stay under 90 s a corner. The same deck on the schematic transistors with the extracted wiring capacitance, as p1db runs, took 8 s and woke 1.48 ns later (70.75 against 69.27 ns) with the same gain with pd high (-28.82 dB). The bench's pd release now runs that way, and model_params.txt says so. The tran bench still judges wake-up on the extracted core. Its first version, at 16 points a period, stopped with "time step in 150 to 170 ns is coarser than 1/16 of a period", because the simulator's steps end a hair over the maximum that the measurement allows; the deck now steps at 20 points a period.

20. Model IIP3 taken from the wrong pair of levels
--------------------------------------------------

The model testbench first held two tones at -40, -35 and -30 dBm, and the intercept came from the highest adjacent pair whose IM3 slope was within 3 +/- 0.1 dB/dB. With P2 at half its fingers (section 21) the slopes at ss_cold were 3.104 and 3.293, so the bench stopped without a figure. The levels were extended down to -60 dBm. The highest-pair rule then still leaned on the fifth-order term: at ss_cold_rcbcs with that fault it picked -40 and -35 dBm and read -10.15 dBm, where the small-signal pairs read -9.98 dBm, and in the -40 to 0 dBm sweep of ``make linearity`` at tt it picked -22 and -21 dBm, where the slope comes back through 3 deep in compression, and read -5.41 dBm against -3.45 dBm. The intercept now comes from the lowest pair that holds the slope, which is -60 and -55 dBm at every corner, and a test holds the tt transfer to its cubic term's intercept over the -40 to 0 dBm sweep.

21. Stage-2 reference fault not caught by iip3
----------------------------------------------

The model fault halves stage 2's reference by drawing P2 with half its fingers, so Q2 runs at 3.63 mA in place of 7.16 mA at tt. The plan expected the model's IIP3 near -12.5 dBm at ss_cold, taking IIP3 as P1dB plus 9.2 dB. Here the model's IIP3 lies 9.5 to 12.1 dB above the transistor P1dB over the six corners, with and without the fault. With the fault, the model bench at the six corners gave iip3_dbm from -7.65 dBm (ff_hot) to -9.98 dBm (ss_cold_rcbcs), so the iip3 row still holds. The fault stays in with that target as a listed miss. A second entry with the same patch fails model_ip1db, the model's own P1dB against -18 dBm, which reads -18.37 dBm at tt and -19.95 dBm at ss_cold_rcbcs.

22. Model IIP3 above the transistors'
-------------------------------------

The model is memoryless and its cubic term comes from the slow single-tone ramp, as the specification has it. A two-tone run on the schematic transistors with the extracted wiring capacitance, at -30 dBm a tone, gave an IIP3 0.42 (ss_hot) to 0.91 dB (ss_cold) below the model's at the same level, so a design near the limit on the model could miss it on the transistors. The two-tone transient itself needed care: at -40 dBm a tone IM3 sits near ngspice's default vntol of 1 uV, and at tt gear at 1.42 ps, the trapezoidal rule at 2.84 ps and at 1.42 ps gave -3.37, -3.67 and -3.05 dBm. At -30 dBm a tone the trapezoidal rule at 2.84 ps gave -4.48 dBm, against -4.43, -4.41 and -4.46 dBm with reltol 1e-6 and vntol 1e-9 at 5.68, 2.84 and 1.42 ps. The model bench now runs that two-tone at -30 dBm with the trapezoidal rule at 64 points a period (-4.52 dBm at tt in the bench), and two own rows hold it: iip3_error, the model against the transistors at that level (at most 1 dB), and iip3_transistors, the transistors against the specification's -10 dBm.

23. Supply impedance took mu below 1
------------------------------------

With vcc fed through 1 nH and 0.1 ohm, as behind a bond wire, and no decoupling in the core, sp gave mu of 0.879 at tt and 0.524 at ff_cold, and the kick bench at ff_cold grew into an oscillation at rfout before the kick with the band-pass load. L1 and LC return to vcc, which then was no RF ground. The core now holds lna_decap: 20 pF of cap_cmim direct and 20 pF through rppd. With 1 and 2 nH in the supply mu stays above 1 at every corner (sp on the extracted netlist with the decoupling added in the bench, outside signoff).

24. Damping resistor too small
------------------------------

The decoupling's damped half first sat behind four 20 um rppd, about 4 ohm in all. The supply's anti-resonance then peaked at 24.4 ohm with 1 nH and 46 ohm with 2 nH, because 4 ohm is well under the tank's sqrt(L/C). Each square now sits behind 41 ohm (8 um rppd), about 10 ohm in all, which brings the peaks to 16.5 and 25 ohm (AC runs of the supply network, outside signoff).

25. Decoupling in the schematic before the drawing
--------------------------------------------------

lna_decap was added to the core's schematic before it was drawn. The extracted netlist then kept Magic's geometric net names in place of the schematic's, so p1db stopped at tt with "capacitor cw6 on net net_188_975_0_98, which the schematic does not have", the dc bench lost P2's drain, and the tran bench put its kick on a floating b2. Drawing the block in the core restored the names. A block now enters the core's schematic in the same change as its drawing.

26. Output match and centring
-----------------------------

Each attempt below ran sp and noise on the extracted netlist of the earlier drawing with the changed values edited in and the decoupling added at the bench's top, and p1db on the schematic transistors with that drawing's wiring capacitance.

- C3 2.4 pF with LC 1.6 nH and L1 0.95 nH met S22 but took P1dB at ss_cold_rcbcs from -16.30 to -17.12 dBm, because the lower collector load line needs more current for the same output power. An independent schematic check of the same values also gave S11 of -9.98 dB and S22 of -9.07 dB at ff_hot.
- L1 at 0.95 nH centred the response but raised NF at ss_hot from 3.56 to 3.87 dB, because the smaller coil's loss resistance is stage 1's load.
- A larger Cex (18 um a side) raised P1dB at ss_cold_rcbcs to -16.21 dBm at 19.5 um but NF at ss_hot by 0.5 dB. It was not used.
- Rf lowered to about 147 ohm cut gain by 0.4 dB (S21 at ss_hot 11.9 dB) and left P1dB at ss_cold_rcbcs within 0.02 dB, because stage 2 compresses on its input swing.
- RER2 shortened to 1.55 um lowered Ic2 from 7.16 to 6.83 mA at tt, because Q2's base follows QR2's emitter drop.

The design takes C3 at 2.9 pF with LC at 1.8 nH, C2 at 1.0 pF, which loads the c1 tank less so that L1 stays at 1.15 nH, and RER2 at 68 ohm, which raises Ic2 to 7.8 mA at tt.

27. Headroom of P2 at ss_cold
-----------------------------

P2's drain sits at Q2's base voltage, Vbe plus Ic2 times RE2, plus the base-compensation drop, so P2 keeps 0.124 V at ss_cold and 0.161 V at ss_cold_rcbcs (dc on the schematic with the package), against the 0.2 V of the row p2_headroom. Three attempts, each by dc on the schematic at ss_cold:

- RER2 shortened to 1.55 um gave 0.142 V, and Ic2 fell 5 %.
- RB2 and RBR2 halved gave 0.127 V, 3 mV more.
- RE2 and RER2 both halved, their ratio kept, gave 0.167 V, with Ic2 from 7.46 to 6.94 mA and less degeneration for the mirror's match.

0.2 V needs RE2 near zero, which gives up the degeneration that holds Ic2 over temperature and mismatch. The row stands in signoff/pending with 0.124 V as its best figure.

28. Ring-down read at rfout with a band-pass load
------------------------------------------------

The kick bench first read the ring at rfout. With one series resonator ahead of 50 ohm as the load, rfout has no DC return but the ESD diodes, so after the kick its level drifted back through their leakage, and the schematic run at ff_cold read 8.59 ns to 1 % with the decoupling in place. Read next at c2, Q2's collector load, the ring took 2.08 ns at ff_cold on the schematic, but 3.26 ns at tt on the extracted core with the final sizes. There the tail was no ringing but a 5 ns exponential of Q2's bias recovering through RB2 and the base capacitors, which the band-pass filter would not pass. The ring is now read across the load resistor: 0.61 to 0.85 ns over the six corners on the extracted core (``signoff sim signoff/bohvane.toml kick``). With the decoupling taken out of a scratch copy of the schematic, the same reading still fails at ff_cold, where the output oscillates.

29. Wire resistance of the landed core
--------------------------------------

layout/wiring.py, run on the GDS of the landed drawing at 85 C, gave 71.1 ohm of ground return for stage 1 and 32.8 ohm for stage 2, 15.4 ohm from C1's plate to Q1's bases, 13.2 ohm to Q2's bases, 2.25 ohm and 30 pH on Q1's emitter path and 5.5 ohm on Q2's, and one element at 21.4 times its current limit, where c2 enters RC2's end strip. RER1's ground went through two single-cut stacks from Metal1 to Metal4, CB2 sat 300 um along a 2 um Metal1 rail from the only gnd pin, and each base was fed through one 2 by 2 via stack. None of it reached a sign-off figure, because the extraction is capacitance only. The core was redrawn (section 30).

30. Redraw of the core
----------------------

Each step was judged by ``signoff run signoff/lna_core.toml --only drc,lvs`` and by layout/wiring.py on the GDS.

- The first redraw left feed_vcc at 8.1 ohm through a 250 um Metal2 supply rail, RER1's strap at 41.6 % of its value because its eq1 end was fed at one corner, the stage-2 ground at 0.87 ohm because CB2 lay far from any pin, the decoupling resistors' straps at 7.8 to 15 %, Rf's at 7.5 % through one 2 by 2 stack, Q2's emitter path at 0.58 ohm and the c2 feed at 0.40 ohm. A TopMetal1 supply bus with the vcc pin at its middle, a via row along RER1's whole end with a Metal2 plate up to QR1, a gnd pin between CB1 and CB2, via arrays on every resistor end, and Metal3 with Metal4 in parallel in Q2's emitter gap brought every path under its row.
- The Metal1 at RC2's c2 end read 2.2 times its current limit, because the wiring measurement takes one long via array as one element at its centre. The array is cut into 16 pieces along the end.
- LVS found b1 split (RB1's end lay in the gap between two of Q1's base straps), cq split (RC1's column stopped 0.43 um short of the collector block) and b2 shorted to gnd (the stage-2 base planes on Metal3 covered the substrate tie's stacks). Each was mended in the drawing, the last by running the tie's link on Metal2.
- DRC found pSD.b and EXTB.c (a substrate tie too close to RBR1 and RB1), Slt.c.TM1 (a 36 um TopMetal1 ground strap without slits, narrowed to 22 um), M5.f (base and collector Metal5 0.25 um from the wide emitter Metal5, now 0.6 um), TM1.a (Rf's strap entering Cf's plate across its edge), an M4.b notch beside RE2's ground pad and M2.b after RE2 was shortened. Each was mended in the drawing.
- C3 at 2.9 pF no longer fitted beside CC2 and the bias capacitors, which moved right with the ground column.
- With the ground column drawn through CB1's and CB2's bottom plates, the wiring measurement merged the gnd pin and those plates into one node and reported them not connected, although LVS joined them. The column now runs beside the capacitors with straps to their plates.

31. Model IM3 from a joint fit of the compression curve
-------------------------------------------------------

The model's IIP3 lay 11.1 to 11.2 dB above its P1dB, where the transistors' lies 9.8 to 10.0 dB above theirs, so the model read IM3 up to 0.94 dB low against the transistors' two tones at -30 dBm a tone (row iip3_error, ff_cold). Fitting A3 and A5 together over other windows of the ramp, and with the small-signal gain left free, gave 0.48 to 0.98 dB over the six corners of the sign-off run of ad41c0d, read offline from its ramps. A joint memoryless fit to the single-tone curve lets the fifth-order term take up compression that the cubic term must carry in two tones, so A3 comes out too small. A held -24 dBm tone at tt compressed only 0.005 dB more once settled (0.0964 against 0.0917 dB), so the bias's memory is not the cause. The fit was changed (sections 32 and 33).

32. Gear in the compression ramp
--------------------------------

The model bench ran its transistor ramp with Gear integration at 32 points a period, like the p1db bench. At tt Gear read P1dB at -14.83 dBm, while the trapezoidal rule at the same step read -15.00 dBm, and runs of the same deck at reltol 1e-6, vntol 1e-9 and half the step read -15.00 dBm with the trapezoidal rule and -14.97 dBm with Gear (scratch copies of the model bench's ramp deck at tt, CI run of fba7275). Gear's damping therefore put P1dB 0.17 dB high, and over the six corners the trapezoidal rule read 0.13 to 0.21 dB lower. The model bench's ramp moved to the trapezoidal rule first, and iip3_error fell from 0.64 to 0.50 dB at tt and from 0.94 to 0.67 dB at ff_cold (``signoff sim signoff/bohvane.toml model``), so ff_cold still missed the tightened 0.5 dB (section 33). The p1db bench's ramp, which the ip1db, vce_peak and ip1db_mismatch_cold rows read, now runs on the trapezoidal rule too. It ends at -8 dBm, short of where the trapezoidal rule stalls, and ran at every corner with every mismatch sample: ip1db -17.14 dBm at ss_cold_rcbcs against -16.95 dBm with Gear, and the least of the mismatch samples -17.56 dBm (``signoff sim signoff/bohvane.toml p1db`` at the six corners). Held tones past compression keep Gear.

33. Cubic term from the small-signal end alone
----------------------------------------------

A3 is now fitted alone on the ramp from -40 dBm to 6 dB below P1dB, and A5 from there to 2 dB below P1dB with A3 held. iip3_error is then 0.11 to 0.35 dB at the six corners (model bench at each corner, one at a time). The price is that on a pure polynomial whose fifth-order term is as strong as the transistors' at tt, A3 reads about 8 % large, and a strongly expanding transfer keeps only the sign of its A3. The limiter still lands the model's P1dB within 0.16 dB of the transistors' at every corner (row p1db_error).

34. Wake fit without the pd-high path
-------------------------------------

The first fit of the dead time and the rise left out the isolation path that passes the tone while pd is high. On a synthetic record with -30 dB of leakage it put the dead time 0.7 ns early, which would let the model rise while the transistors are still 20 dB down. The fit now includes that path, and a test holds the fitted curve 20 dB down until the record itself passes -20 dB.

35. Model bench CPU time at ff_cold
-----------------------------------

With two more noisy model instances for the band edges, the model bench took 92.8 s of CPU at ff_cold against its 90 s budget, because each noisy instance stepped through the whole testbench (about 8 s). The noise steps now pause while the model is off, the testbench keeps those instances off until the noise test, and the two-tone levels step 10 dB. The bench then took 76.7 s at ff_cold.

36. Pad pair switched by a deck parameter
-----------------------------------------

The sp deck first left the ESD pair out with ``.if (esd)``. signoff refused it, saying that the deck never uses {esd}, and ngspice rejects braces inside ``.if``. The deck now sets ``.param pads={esd}`` and switches on ``.if (pads)``. At its default the deck gives sp.dat identical to the earlier deck at tt and ff_cold. A sweep's folders are named by the value as signoff prints it (tt_esd_0.0), which the Makefile's esd target uses.

37. S21 peak below the band when cold
-------------------------------------

``make temperature`` runs sp, noise and p1db at the tt process and 1.2 V from -40 to 85 C. Below about 10 C the S21 peak falls below 5.15 GHz (5.06 to 5.13 GHz at -40, -20 and 0 C), so the s21_peak row, which is a 27 C row, misses at those points and the target exits non-zero. The least gain in band stays at or above 16.43 dB at those points, and s21_min and s21_ripple hold at the cold corners in the sign-off run. The target draws its curves whatever the status and keeps the status.

38. Feeds at the maximum via resistance
---------------------------------------

The wiring rows were first measured at the typical via resistance of the process specification (section 2.14) alone. At its maximum (20 ohm a Via1 to Via4, 4 ohm a TopVia1) three feeds missed their 0.3 ohm rows: c1's feed read 0.384 ohm through RC1's c1-end stack, c2's feed 0.314 ohm because each of its 16 stack pieces held one TopVia1 column, and the vcc feed 0.325 ohm at the first damping resistor (``signoff sim signoff/bohvane.toml wiring`` on the layout of commit e176cfa). RC1's stack was widened, C2's feed stack cut into 13 wider pieces with two TopVia1 columns each, and the damping resistors' supply pads lengthened from 6 to 14 um past the bodies with eight pieces. They now read 0.192, 0.285 and 0.224 ohm at maximum. Pads lengthened to 10 um with six pieces had read 0.300 ohm, still over.

39. Base feeds and RC2's straps at the maximum via resistance
-------------------------------------------------------------

At maximum via resistance Q1's base feed read 0.581 ohm and Q2's 0.567 ohm against 0.5 ohm, and RC2's straps 6.74 % of its body against 5 %. Each base-bar via array costs about 0.078 ohm a level at maximum, and the arrays are boxed in by the emitter's Metal2 and the n1 Metal3. Three attempts at Q1's base are recorded. Running the outer bars' Metal1 and arrays down to the tie row read worse (0.654 ohm), because the measurement probes a nearly square Metal1 piece at its middle. A whole Metal4 plane under the Metal5 base plane, stitched by Via4, read 0.418 ohm but raised NF at ss_hot by 0.017 dB through its capacitance. A Metal4 strip along the lower edge, joined to the arrays' Metal4, reads 0.459 ohm and is kept. Q2's base Metal1 now runs past both outer bar ends with Via1 and Via2 arrays onto the Metal3 plane (0.438 ohm). RC2's c2 end starts one unbroken array on its contacts and its cq2 stack runs past the body in twelve pieces, which gives 4.65 % (two earlier cuts read 0.26 and 0.35 ohm at an end). On the final layout NF at ss_hot is 3.594 dB against 3.585 dB before, and the wired NF 3.761 dB against 3.760 dB (``signoff sim signoff/bohvane.toml sp noise wired --corner ss_hot``, extracted core).

40. A ground named gnd
----------------------

The package ground added to every bench first changed nothing but the pad pairs. ngspice takes a node named gnd as the global ground, also where it is a subcircuit port, and the core, the top and the coil model all named their ground port gnd. A one-line deck whose subcircuit port gnd sat behind 1 kohm read 0 V there, and the same subcircuit with the port named vss read 0.5 V. In the sp deck at ff_cold with 0.5 nH the die node sat at 1e-13 V while 13.3 mA flowed. The mu dip of 0.917 at 19.7 GHz that the review had read with 0.5 nH of common ground was a mode of the two pad pairs sharing that inductance. The core's ground is now named vss in the cells, the layout's pins, the core's configuration, the wiring measurement and the faults.

41. A common package ground
---------------------------

With the core's ground renamed and the whole die behind one common ground inductance, mu held above 1 only up to 0.06 nH at all six corners. At 0.07 nH mu was 0.884 at 6.6 GHz at ff_cold, at 0.1 nH 0.585 at ff_cold and 0.851 at tt near 6.5 GHz, and at 0.3 nH -0.20 at ff_cold with S11 at +5.4 dB (scratch copies of the extracted sp decks at the six corners). The output current returns to the die through the same inductance as LE, and at 5.5 GHz 0.3 nH is about 10 ohm against the 50 ohm load, so with about 16 dB of gain the ground's voltage is of the order of the input signal. No choice of LE, LB or damping inside a common ground can hold it. 3 to 30 ohm in series with Q2's base moved mu at ff_cold by at most 0.018, and a resistor between the two halves of a split die ground (5, 20 and 50 ohm) brought the common mode back (mu -0.29, 0.13 and 0.61).

42. The split ground and its mode near 21 GHz
---------------------------------------------

LE's return and the input pad pair moved to their own ground pin, vss_in, each pin behind 0.3 nH and 0.02 ohm. With LE at 0.4 nH the pin's inductance added to it, and S11 was -9.07 dB at tt. LE at 0.1 or 0.2 nH recovered S11 but showed a mode near 21 GHz (mu 0.54 to 0.72 at ff_cold). It lives on the core pin: shorting that pin removed it, and current injected into the core pin raised the input pin's voltage more than its own. Q1 with LB and the two pins forms a Colpitts loop, since Q1's collector current returns through the decoupling and the core pin, then the board, the input pin and LE. The input pad pair on the core pin (S11 -8.1 dB, mu 0.875), vcc decoupled to the input pin (mu -0.27 to -0.54), L1 fed through 10 or 30 ohm (NF 4.35 to 4.67 dB), RC shunts at c1, c2 and rf1, 50 ohm across LE (mu 0.66 to 0.72), 5 or 15 ohm in series at rf1 (mu 0.75 or 0.91), and 0.2 to 0.6 pF from rf1 to e1 (NF at ss_hot 4.4 to 5.0 dB) all failed. 150 ohm in series with 18 fF across LB spoils LB's Q at the mode and costs about 0.1 dB of NF; 10 fF, or the capacitor alone, left mu at 0.83 to 0.91. With LB's substrate terminal also on vss_in, every sp row and NF hold at all six corners (``signoff sim signoff/bohvane.toml sp noise --corner`` at the six corners on commit a3f4b5a).

43. S22 over mismatch and the output coil
-----------------------------------------

The own row s22_mismatch (mean plus three sigma of 30 samples at ff_cold) read -9.39 dB with C3 at 2.9 pF and LC at 1.8 nH. C3 2.5 pF with LC 1.4 nH gave -12.28 dB, but ip1db at ss_cold_rcbcs fell to -17.64 dBm, since P1dB there follows LC. LC 1.55 nH, and LC 1.6 nH with C3 at 2.9 pF, each stopped one mismatch sample of the compression ramp at ss_cold_rcbcs with "timestep too small" in Q2. Rf at 142 ohm gave 0.21 dB of P1dB for 0.64 dB of gain and 0.4 dB of S22 at ff_cold, and RC2 halved 0.085 dB of P1dB. C3 2.5 pF with LC 1.6 nH was kept (-10.36 dB with the ideal ground, ``signoff sim signoff/bohvane.toml sp --corner ff_cold --samples 30``).

44. The stage-2 mirror ratio
----------------------------

A single QR2 at 1:12 held Ic2 over process, but its spread was 4.8 % against the 4 % row (schematic, 30 samples), since the kit draws each instance's area apart, so QR2 stays two devices. Two QR2 at 1:15.6 ran at a third of Q2's current density, and the 27 mV of Vbe that RER2 must then make up amplified the rhigh against rsil spread: Ic2 was 22 % low at ss_hot, 30 % high at ff_cold and moved 7 % over temperature (schematic). At 1:9.8 with Ic2 at 7.86 mA, Ic2 at ff_hot reached 8.80 mA and two of RE2's contacts stood at 101.2 % of their current limit, and with Ic2 set to 7.72 mA the 30-sample compression row held by only 0.012 dB. 1:8.6 with Ic2 at 7.76 mA was kept: power at tt 15.13 mW, 15.88 mW with iref 5 % high, ip1db_mismatch_cold -17.90 dBm (extracted core, ideal core ground, commit c405ff2).

45. Input P1dB behind the package ground
----------------------------------------

With the split ground input P1dB fell by about 2.7 dB at tt and missed the -18 dBm row at the cold corners: -18.85 dBm at ss_cold, -18.15 at ff_cold and -20.16 at ss_cold_rcbcs, where the small-signal gain rose from 16.8 to 18.1 dB and output P1dB fell by 1.4 dB (``signoff sim signoff/bohvane.toml p1db`` at the six corners on commit a3f4b5a). The output current returns through vss's 0.3 nH, so vss moves at about 0.21 times the output voltage, and that reaches stage 1 through Q1's Cbc and the b1 and e1 wiring capacitance to vss. Stage 1's gain measured against vss rises by 1.3 dB, and it compresses by 0.34 dB at P1dB where it compressed by 0.11 dB on an ideal pin. A series trap that shorts vss at 5.5 GHz gives -17.92 dBm and one at 11 GHz changes nothing, so the fundamental alone does it. The trims below were run on scratch copies of the ramp deck at ss_cold_rcbcs.

- C3 alone at 1.6 to 4.0 pF: -19.94 to -20.29 dBm. C2 at 0.7 or 0.8 pF: -20.3 dBm.
- L1 1.05 nH, LC 2.2 nH and C3 1.2 pF, which cancels the ground wire's reactance in the load: -18.86 dBm, with -17.39 at ss_cold and -16.54 at ff_cold, but S22 at ff_cold at -10.65 dB, too close for the mismatch row. C3 at 1.4 pF: -18.98 dBm with S22 -11.38 dB.
- On top of that, Cf at 1.2 or 3.0 pF, or RC2 at 4 ohm: -18.79 to -18.88 dBm. LC 2.4 nH with L1 1.0 nH: -18.58 dBm with S22 -9.88 dB.
- RB2 and RBR2 at half or a quarter: -19.64 and -18.97 dBm with NF at ss_hot 3.85 and 4.08 dB. RB1 and RBR1 at 1 kohm: -18.24 dBm with NF 4.16 dB. LE at 0.2 nH: -17.84 dBm with NF 3.99 dB and S22 -9.85 dB. Cex at 0.5 pF: -18.15 dBm with NF 4.41 dB.
- About 8 % more Ic2: -19.58 dBm, with power at tt past 15.2 mW and RE2's contacts past their current limit at ff_hot. 5 pF from vss to vss_in made the amplifier unstable.

NF at ss_hot bounds every trim that lowers the gain ahead of Q2. A second vss bond (0.15 nH) with C3 at 1.8 pF reaches -18.03 dBm, and moving Q1's b1 and e1 wiring capacitance off vss another 0.8 dB, neither yet built. The row stands in signoff/pending.

46. Stage-1 current after LE shrank
-----------------------------------

LE's lumped model carries its Q = 10 resistance at DC too, and RER1 was sized at 12 times LE's 1.38 ohm. With LE at 0.1 nH its resistance is 0.35 ohm, so Q1's Vbe rose against QR1's and Ic1 went from 3.59 to 3.88 mA at tt. Power at tt became 15.49 mW, and 16.26 mW with iref 5 % high, which failed power_iref_high in the sign-off run of commit 1d660c9. RER1 at 12 times the new resistance would be about 4.6 ohm, and its straps would then be 16 % of its body against the 5 % row. P1 went from 30 to 28 fingers instead (a dummy drain strip in the middle of the mirror row): Ic1 3.62 mA, power 15.15 mW, and 15.90 mW with iref 5 % high (dc bench at tt). Q1's emitter now degenerates its share of the area mismatch less, and ic1_spread reads 6.1 % against 6 % (30 samples at tt), which stands in signoff/pending.
