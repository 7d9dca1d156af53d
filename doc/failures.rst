Bohvane design failures
=======================

Each failure met while sizing the first cut is kept here with its cause and fix. The figures are from the project's benches run on the schematic at the corner named, by ``signoff sim`` or by the same decks in scratch sweeps that were not kept.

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
