Bohvane datasheet
=================

.. include:: datasheet_values.rst
   :start-after: .. block: values
   :end-before: .. end: values

1. Description
--------------

Bohvane is a low-noise amplifier for the 5.15 to 5.925 GHz receive path of an 802.11a/ax radio on IHP SG13G2. It runs from 1.14 to 1.26 V over -40 to 85 C between a 50 ohm source and a 50 ohm load. Its main figures in the sign-off run of section 3 are listed below, at the typical corner and at the worst corner.

- Gain (S21, least in band): |s21_min.typ| at tt, |s21_min.worst| (extracted core)
- Noise figure (greatest in band): |nf_max.typ| at tt, |nf_max.worst| (extracted core)
- Input P1dB at 5.5 GHz: |ip1db.typ| at tt, |ip1db.worst| (schematic transistors with extracted wiring capacitance)
- Supply power: |power.typ| at tt (extracted core)

Two npn13G2 common-emitter stages share the gain. Stage 1 has a base coil LB and an emitter coil LE, takes the input through the cap_cmim C1, and sets the noise figure and the input match. Its collector is fed from the coil L1 through a bypassed rppd drop. In stage 2 the rppd resistor Rf, with its blocking capacitor Cf, feeds back from Q2's collector to its base and keeps the gain flat across the band. Stage 2's collector coil LC with the series C3 forms the output match. Each stage is biased by its own npn mirror through an rhigh ballast. A PMOS mirror copies the reference current into both. Stage 1's current follows the PTAT reference, and stage 2's is held near constant over temperature by the ratio of an rhigh to an rsil resistor. sg13_lv switches on pd shut the amplifier off. The core decouples its own supply (lna_decap): 20 pF of cap_cmim directly from vcc to vss and 20 pF behind about 10 ohm of rppd, which damps the package inductance against the direct half. The ground comes on two pins: LE's return, LB's substrate and the input ESD pair on vss_in, and the core on vss, each through its own bond wires, because behind one common ground the output current would return through LE's inductance and the amplifier would oscillate. A 150 ohm rppd in series with 18 fF across LB damps a loop near 21 GHz that Q1 forms with LB and the two pins.

The drawn core lna_core holds every transistor, resistor and capacitor. The four coils are lumped models with a Q of 10 at 5.5 GHz outside it. The block diagram is shown below.

::

                      vcc                            vcc
                       |                              |
                    L1 coil                        LC coil
                       | c1                           | c2
            +----------+---------+     +--------------+-------------+
            |     lna_stage1     |     |         lna_stage2         |
   rfin     |  C1, Cex           | c1  |  C2, RE2 (rsil)            |
   --LB---->+  Q1 (3 x Nx=8)     +---->+  Q2 (2 x Nx=5)             +--> rfout
    coil rf1|  RC1 || CC1 feed   |     |  Rf and Cf from collector  |
            |                    |     |  to base (shunt feedback)  |
            |                    |     |  RC2 || CC2 feed, C3       |
            +----+----------+----+     +--------------+-------------+
                 | e1       ^ b1                      ^ b2
              LE coil       |                         |
                 |      +---+-------------------------+----+
              vss_in    |             lna_bias             |
                        |  PMOS mirror P0, P1, P2          |
                iref -->+  QR1 mirror 1:12 and RB1, PTAT   |
                pd   -->+  QR2 mirror 1:8.6 and RB2, flat  |
                        |  power-down switches             |
                        +----------------------------------+

2. Ports and operating conditions
---------------------------------

2.1 Ports
~~~~~~~~~

The amplifier is the subcircuit lna in cells/lna.spice, whose ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Description
   * - rfin
     - in
     - RF input, 50 ohm, DC-blocked inside by C1
   * - rfout
     - out
     - RF output, 50 ohm, DC-blocked by C3
   * - vcc
     - supply
     - 1.14 to 1.26 V, decoupled inside the core (section 2.3)
   * - vss
     - supply
     - the core's ground and substrate, through its own bond wires (section 2.3)
   * - vss_in
     - supply
     - the input ground: LE's return, LB's substrate and the input ESD pair, through its own bond wires (section 2.3)
   * - iref
     - in
     - reference current drawn out of the pin by the receiver's bias generator (section 2.3)
   * - pd
     - in
     - power-down, active high, CMOS levels referred to vcc

The drawn core lna_core in cells/lna_core.spice has the ports below. The coils connect between them and the supplies.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Description
   * - rf1
     - in
     - input from LB into C1
   * - e1
     - coil
     - emitters of Q1, to vss_in through LE
   * - c1
     - coil
     - stage-1 collector feed from L1, and the stage-2 input through C2
   * - c2
     - coil
     - stage-2 collector feed from LC
   * - rfout
     - out
     - RF output through C3
   * - vcc, vss, iref, pd
     - as lna
     - as for lna. vss is drawn as several pins on one net, beside each stage's emitter resistor, each mirror, the bias capacitors and the decoupling. Every one must be connected.

2.2 Absolute maximum ratings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Stress beyond the ratings below can damage the amplifier. They are not operating conditions. Only the input power rating comes from a simulation, and the others are design choices whose basis is given beside each.

.. list-table::
   :header-rows: 1
   :widths: 24 8 8 7 53

   * - Parameter
     - Min
     - Max
     - Unit
     - Basis
   * - Supply vcc
     - 0
     - 1.4
     - V
     - design choice, not simulated above 1.26 V. Every collector sits at or below vcc at DC, and 1.4 V is the least BVceo of npn13g2 in the process specification (section 6.2). A reverse supply forward-biases the substrate diodes of the pad pair.
   * - Available input power at rfin
     -
     - -14.6
     - dBm
     - simulated at ff_hot and ss_cold with the testbenches' package (``make overdrive``, section 6.2). Above it the collector-emitter voltage of Q1 exceeds 1.6 V at ff_hot. At ff_cold Q1 reaches 1.6 V slightly below it, and well below it with vss at 0.5 nH.
   * - pd
     - 0
     - vcc
     - V
     - design choice, not simulated outside the supply rails. pd drives only the gates of an sg13_lv inverter.
   * - Reference current iref
     - 0
     - 119.3
     - uA
     - design choice. Every bias current scales with iref, and at the ff_hot currents (iref 119.3 uA) the most loaded drawn contact already carries 99 % of the process specification's current limit (current_ratio_max of the wiring bench).
   * - Junction temperature
     - -40
     - 105
     - C
     - design choice, simulated only up to 85 C. The process specification rates its current densities for 11 years at 105 C (SG13G2 Process Specification, Rev. 1.2, section 2.15).
   * - Storage temperature
     - -55
     - 125
     - C
     - design choice. No document of the PDK gives a storage temperature, and the package of the product sets it.

2.3 Recommended operating conditions
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The amplifier is specified over the conditions below. Band, supply, temperature, reference, pd drive and terminations are also those of every testbench.

.. list-table::
   :header-rows: 1
   :widths: 26 9 9 9 7 40

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Conditions
   * - Band
     - 5.15
     -
     - 5.925
     - GHz
     - 802.11a/ax channels
   * - Supply vcc
     - 1.14
     - 1.20
     - 1.26
     - V
     -
   * - Temperature
     - -40
     - 27
     - 85
     - C
     - simulation temperature
   * - Reference current iref
     - 77.7
     - 100
     - 119.3
     - uA
     - proportional to absolute temperature, 100 uA x T / 300.15 K, drawn out of the pin to ground with 1 Mohm in parallel. The pin sits near vcc - 0.6 V. From nominal to 5 % high every row that holds at nominal still holds (doc/crossings.rst). At 5 % low nf_wired_max misses at ss_hot (4.02 dB against 4 dB) and ip1db at ff_cold (-18.11 dBm against -18 dBm), so the stated range is 0 to +5 %, short of the plus or minus 5 % aimed at.
   * - pd low, amplifier on
     -
     - 0
     -
     - V
     - The testbenches drive pd through 1 kohm with 100 ps edges. Levels between 0 V and vcc are not simulated.
   * - pd high, powered down
     -
     - vcc
     -
     - V
     -
   * - Supply inductance
     - 0
     - 1
     - 3
     - nH
     - in series with 0.1 ohm, as a bond wire and pad. Every testbench uses 1 nH, and the rows of section 3 are taken there (section 6.5).
   * - vss inductance
     - 0.1
     - 0.3
     - 0.5
     - nH
     - the core's ground pin to the board, with 0.02 ohm. Every testbench uses 0.3 nH, and the rows of section 3 are taken there (section 6.5).
   * - vss_in inductance
     - 0.3
     - 0.3
     - 0.4
     - nH
     - the input ground pin to the board, with 0.02 ohm, on wires, pads and board vias of its own. It is part of the emitter degeneration. Every testbench uses 0.3 nH, and the rows of section 3 are taken there (section 6.5).
   * - Source and load impedance
     -
     - 50
     -
     - ohm
     - with the kit's 2 kV ESD pair at rfin and rfout (section 2.4)
   * - Available input power in operation
     -
     -
     - -14.6
     - dBm
     - the level at which the collector-emitter voltage of either stage reaches 1.6 V, found at ff_hot and ss_cold with the testbenches' package. At ff_cold Q1 reaches 1.6 V slightly below it, and well below it with vss at 0.5 nH (section 6.2).

At the ends of these ranges some rows fail. With vss at 0.5 nH, S11 rises above -10 dB at ss_cold and ff_hot, and input P1dB falls below -18 dBm at tt and ff_cold, besides the slow cold corners where it misses already at 0.3 nH (section 8). With 3 nH on vcc, S11 rises above -10 dB at ss_cold and ff_hot once vss reaches 0.4 nH, and at every corner but ss_hot with vss at 0.5 nH, where mu also falls below 1 in band at ff_cold. With vss_in at 0.4 nH, the noise figure exceeds 4 dB at ss_hot once vss is at 0.5 nH, or at 0.4 nH with 3 nH on vcc. These cases come from sp, noise and held-tone runs at the sign-off corners on the extracted core with the lumped coils and both pad pairs, which no target of the project makes, so no figure is given for them.

2.4 ESD
~~~~~~~

The amplifier has no ESD protection of its own. Every testbench places the kit's diodevdd_2kv and diodevss_2kv at rfin, between the pad, vcc and vss_in, and at rfout, between the pad, vcc and vss, as the pad ring of the product must, and every figure of this datasheet includes that pair unless a sentence says otherwise. The protection level is the kit's rating of the pair, and no discharge was simulated.

The pair loads both ports. The table below compares the sp bench at tt with and without it (``make esd``, which sets the deck parameter esd to 1 and 0, on the extracted core of commit fb1df83). Without the pair the input ground vss_in carries only LE's return and LB's substrate, so the run also shows how much of the input match the pair's capacitance to vss_in sets.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 10

   * - Figure
     - With the pair
     - Without
     - Unit
   * - S21, least in band
     - 16.79
     - 16.85
     - dB
   * - S11, greatest in band
     - -14.48
     - -12.66
     - dB
   * - S22, greatest in band
     - -17.83
     - -15.33
     - dB
   * - S12, greatest in band
     - -28.87
     - -28.80
     - dB
   * - S21 peak
     - 5.363
     - 5.421
     - GHz
   * - mu, least from 1 to 20 GHz
     - 1.1440
     - 1.1483
     -
   * - K, least from 0.1 to 20 GHz
     - 2.0526
     - 1.9503
     -

``make esd`` also writes build/touchstone/bohvane_tt_esd_1.0.s2p and bohvane_tt_esd_0.0.s2p, and ``make touchstone`` writes one file a corner from a sign-off run, all with the pair. The second header line of every file names the pad pair, or its absence, and the supply and ground impedance (1 nH and 0.1 ohm in vcc, 0.3 nH and 0.02 ohm in each of vss and vss_in).

3. Electrical characteristics
-----------------------------

Unless a sentence names another run, every figure in sections 3, 5 and 6 comes from one ``signoff run signoff/bohvane.toml``, the clean-clone CI run of commit fb1df83 (``.ci/run`` under ``env -i`` with an empty HOME, 16 min 5 s on 8 cores). It simulates the extracted core with the lumped coils, with vcc fed through 1 nH and 0.1 ohm and with vss and vss_in each through 0.3 nH and 0.02 ohm, and compression on the schematic transistors with the extracted wiring capacitance, because the specification keeps compression on the schematic. The tables are generated into doc/datasheet_values.rst by doc/datasheet_tables.py, which ``make datasheet`` runs on the sign-off run folder that ``make test`` leaves (build/signoff/bohvane). Sections 2.4, 4, 6.2 and 6.5 come from runs of their own outside CI, each on the commit that its section names. The limits are the specification's.

3.1 Over the corners
~~~~~~~~~~~~~~~~~~~~

.. include:: datasheet_values.rst
   :start-after: .. block: electrical
   :end-before: .. end: electrical

3.2 Over mismatch samples
~~~~~~~~~~~~~~~~~~~~~~~~~

.. include:: datasheet_values.rst
   :start-after: .. block: mismatch
   :end-before: .. end: mismatch

3.3 Figures without a row
~~~~~~~~~~~~~~~~~~~~~~~~~

.. include:: datasheet_values.rst
   :start-after: .. block: other
   :end-before: .. end: other

3.4 Stability
~~~~~~~~~~~~~

.. include:: datasheet_values.rst
   :start-after: .. block: stability
   :end-before: .. end: stability

With the package of the testbenches every corner is unconditionally stable from 0.1 to 20 GHz, and mu stays above 1 up to 40 GHz. K is at least |stability.k_min| and the magnitude of delta at most |stability.delta_max|. mu is least at the bottom of the sweep (|stability.mu_min|), and section 3.3 gives its least value above 1 GHz. S12 is at most |stability.s12_max| in band (row s12_max). Section 6.5 gives the ground inductances over which stability and the match hold.

4. Typical curves
-----------------

The curves below are drawn by ``make plots`` from the corner runs of the same sign-off run, at the six corners. The band is shaded.

.. figure:: img/sparameters.png

   S21 and S11 from the sp bench, extracted core with the lumped coils and the package in the supply.

.. figure:: img/noise.png

   Noise figure from .noise with a 290 K source, extracted core with the lumped coils. The line is the 4 dB limit.

.. figure:: img/compression.png

   Gain at 5.5 GHz against available input power from the p1db ramp, schematic transistors with the extracted wiring capacitance. The line is the -18 dBm limit.

.. figure:: img/layout.png

   The drawn core lna_core, from the GDS of the same run (``make layout-image``). The decoupling fills the top, the PMOS mirror runs below it, and the collector-feed capacitors CC1 and CC2 fill the middle above the two stages.

.. figure:: img/linearity.png

   The model's two tones at 5.495 and 5.505 GHz from -40 to 0 dBm a tone, with each corner's parameters from the same run (``make linearity``). The fundamental is solid and the third-order product dashed. The legend's IIP3 comes from the lowest pair of this sweep, -40 and -39 dBm, so it lies up to 0.08 dB below row iip3, whose levels start at -60 dBm.

.. figure:: img/temperature.png

   Least S21 and greatest noise figure in band, and input P1dB at 5.5 GHz, at tt and 1.2 V from -40 to 85 C (``make temperature``). The lines are the limits.

The temperature curves come from a run of their own, ``make temperature`` on the circuit and layout of commit efcfc14, with both ground pins behind their bond wires as in the sign-off run and the compression ramp on the trapezoidal rule. It runs the sp and noise benches on the extracted core and the p1db bench on the schematic transistors with the extracted wiring capacitance, at the tt process and 1.2 V, with the reference current following the temperature as in every testbench. Its points are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Temp (C)
     - S21, least (dB)
     - NF, greatest (dB)
     - Input P1dB (dBm)
     - S21 peak (GHz)
   * - -40
     - 18.45
     - 1.98
     - -18.89
     - 5.266
   * - -20
     - 17.95
     - 2.15
     - -18.44
     - 5.296
   * - 0
     - 17.46
     - 2.32
     - -18.01
     - 5.325
   * - 27
     - 16.79
     - 2.56
     - -17.48
     - 5.363
   * - 45
     - 16.35
     - 2.72
     - -17.14
     - 5.388
   * - 65
     - 15.87
     - 2.90
     - -16.77
     - 5.416
   * - 85
     - 15.39
     - 3.08
     - -16.40
     - 5.442

Gain falls and noise figure rises with temperature, by about 3.1 dB and 1.1 dB from -40 to 85 C, and input P1dB rises by 2.5 dB as the gain falls. Below about 0 C input P1dB is under -18 dBm even at the tt process (-18.89 dBm at -40 C), for the cause that section 8 gives. The S21 peak moves up by about 1.4 MHz/C and stays inside the band at every point, and S21 varies by at most 0.82 dB in band (at -40 C).

5. Receiver cascade
-------------------

.. include:: datasheet_values.rst
   :start-after: .. block: receiver
   :end-before: .. end: receiver

At the worst corners of the run the receiver's noise figure is |cascade.nf| across the band, |cascade.low_edge_nf| at 5.15 GHz and |cascade.high_edge_nf| at 5.925 GHz. An amplifier that just meets the limit rows gives |cascade.limit_nf|, the specification's 6.1 dB. The filter and the mixer add less noise behind this amplifier than behind one at the limit, because its least gain (|cascade.gain|) lies above 11 dB. The filter and mixer figures are those of the SiGe receiver front-end article that the specification cites (the 2 dB filter ahead of the 11.1 dB SSB mixer).

6. Power-down, wake-up and spread
---------------------------------

6.1 Power-down and wake-up
~~~~~~~~~~~~~~~~~~~~~~~~~~

With pd high the NMOS clamps hold both npn mirrors off and a PMOS pull-up holds the PMOS mirror's gate at vcc, while the receiver's bias generator keeps drawing iref through that pull-up. The supply current beyond iref is then at most |pd_leakage.worst| and the gain at most |pd_isolation.worst| (rows pd_leakage and pd_isolation, section 3.1). Every bias current comes from the iref pin, so the amplifier has no self-biased branch and needs no start-up circuit.

.. include:: datasheet_values.rst
   :start-after: .. block: wake
   :end-before: .. end: wake

Wake-up takes |wake.tt| at tt, and at most |wake.slowest|. Only the reference current pulls the PMOS mirror's gate down after pd is released, so the gate area sets the wake-up time.

6.2 Maximum input
~~~~~~~~~~~~~~~~~

The maximum input in operation is the available input power at which the collector-emitter voltage of either stage reaches 1.6 V, the npn13G2 rating that the specification uses. The kit's model card for npn13G2 (sg13g2_hbt_mod.lib, the header of subcircuit npn13G2) gives a maximum collector-to-emitter voltage of 1.6 V and sets vce_max = 1.6 in its VBIC model. The SG13G2 Process Specification (Rev. 1.2, section 3.1, npn13g2) lists NPN13G2_BVCEO with a minimum of 1.4 V and a target of 1.6 V, measured on a 0.07 x 0.9 um2 emitter. The 1.6 V rating is therefore the target, not the minimum.

``make overdrive`` holds one tone a level at 5.5 GHz from -36 to +5 dBm at ff_hot and at ss_cold, where compression comes first. Each tone runs 80 ns from the operating point on the schematic transistors with the extracted wiring capacitance, with both ground pins behind their bond wires, and its peaks are read over the last 20 ns. The run on commit efcfc14 measured all 28 levels at both corners with the first integration setting (gear) and took 11 min 35 s. Selected levels are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Input (dBm)
     - ff_hot gain (dB)
     - ff_hot Vce1 (V)
     - ff_hot Vce2 (V)
     - ss_cold gain (dB)
     - ss_cold Vce1 (V)
     - ss_cold Vce2 (V)
   * - -36
     - 16.96
     - 1.196
     - 1.062
     - 18.36
     - 1.113
     - 1.011
   * - -18
     - 16.41
     - 1.455
     - 1.390
     - 17.22
     - 1.351
     - 1.314
   * - -15
     - 15.65
     - 1.580
     - 1.479
     - 15.95
     - 1.473
     - 1.383
   * - -14
     - 15.20
     - 1.631
     - 1.509
     - 15.26
     - 1.522
     - 1.410
   * - -12
     - 13.87
     - 1.750
     - 1.578
     - 13.60
     - 1.636
     - 1.472
   * - -11
     - 13.03
     - 1.820
     - 1.617
     - 12.64
     - 1.704
     - 1.497
   * - -10
     - 12.06
     - 1.899
     - 1.648
     - 11.62
     - 1.778
     - 1.512

Q1's collector reaches 1.6 V at -14.61 dBm at ff_hot and at -12.59 dBm at ss_cold, interpolated between the held levels, so the maximum input in operation is -14.6 dBm, 2.7 dB below the -11.9 dBm of the design before the ground was split. It was found at these two corners with the testbenches' package alone. At ff_cold, which the run does not cover, Q1 reaches 1.6 V slightly below -14.6 dBm, and with vss at 0.5 nH well below it; no target of the project runs these cases, so no figure is given for them. Peaks taken from the tone's onset reach 1.6 V 0.03 dB lower at ff_hot (-14.64 dBm). The held tones put the input P1dB at -15.97 dBm at ff_hot and -18.48 dBm at ss_cold, so the maximum input lies 1.4 dB above the P1dB at ff_hot. Q2's collector reaches 1.6 V at about -11.6 dBm at ff_hot and 1.76 V at +5 dBm. Above -14.6 dBm the amplifier still works, but Q1 swings past the rating, to 3.34 V at +5 dBm at ff_hot (3.51 V at the onset of the tone). Q1 passes the process specification's minimum BVceo of 1.4 V at about -19.8 dBm at ff_hot and -16.7 dBm at ss_cold, which is below the specification's input P1dB of -18 dBm at ff_hot. Deep in compression the figures depend on the integration settings: on an earlier design, Q1's peak at +5 dBm and ff_hot ran from 2.43 to 2.62 V over the settings tried, and at -11 dBm it moved by less than 0.01 V, which moves the 1.6 V point by about 0.15 dB (doc/failures.rst, section 18).

6.3 Mismatch spread
~~~~~~~~~~~~~~~~~~~

Section 3.2 gives the fixed-seed mismatch rows, which draw every device of the core. The least input P1dB over the 90 samples at the cold corners is |ip1db_mismatch_cold.worst|, and the same section gives the spread of the supply power and both collector currents over the dc samples at tt.

6.4 Power at every corner
~~~~~~~~~~~~~~~~~~~~~~~~~

.. include:: datasheet_values.rst
   :start-after: .. block: power
   :end-before: .. end: power

The specification states power at tt, where it is |power.typ|. The stretch row power_corners runs the dc bench at every corner and gates nothing. ff_hot is the worst corner for power, at |power_corners.worst| (section 3.1), and doc/crossings.rst gives the power at the crossings of the ranges.

6.5 Supply and ground inductance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every testbench feeds vcc through 1 nH and 0.1 ohm and brings each ground pin from the board through 0.3 nH and 0.02 ohm of its own: vss for the core, the output pad pair and the coils L1 and LC, and vss_in for LE's return, LB's substrate and the input pad pair. The ports, the supply source and the reference sit on the board. ``make supply`` runs the sp bench on the extracted core at tt and ff_cold, once over the supply inductance (0 to 3 nH) and once over both ground inductances (0.1 to 0.6 nH each), on the circuit and layout of commit 1d660c9.

With both grounds at 0.3 nH, where the supply sweep ran, the supply inductance does not limit the amplifier at tt and ff_cold. From 0 to 3 nH mu stays above 1 up to 40 GHz and is least at 0.1 GHz (1.0025 at tt and 1.0028 at ff_cold), and S11 stays at or below -12.9 dB at ff_cold and -13.3 dB at tt.

The ground pins set the limits. vss_in is part of LE's degeneration, so it sets the input match, and vss carries the output current. The table below gives S11 at tt and ff_cold over the two inductances. Every point in it has mu above 1 from 0.1 to 40 GHz except vss 0.6 nH with vss_in 0.2 nH at ff_cold (0.928 at 5.55 GHz), and with vss_in at 0.1 nH the amplifier oscillates at ff_cold once vss reaches 0.4 nH.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - vss (nH)
     - tt, vss_in 0.2
     - tt, vss_in 0.3
     - tt, vss_in 0.4
     - ff_cold, vss_in 0.2
     - ff_cold, vss_in 0.3
     - ff_cold, vss_in 0.4
   * - 0.1
     - -12.25
     - -16.78
     - -19.11
     - -13.57
     - -18.23
     - -17.32
   * - 0.2
     - -11.73
     - -16.82
     - -17.09
     - -13.18
     - -17.59
     - -15.30
   * - 0.3
     - -10.67
     - -14.59
     - -15.26
     - -11.54
     - -14.59
     - -13.56
   * - 0.4
     - -9.56
     - -12.96
     - -13.85
     - -9.93
     - -12.52
     - -12.13
   * - 0.5
     - -8.65
     - -11.72
     - -12.74
     - -8.63
     - -10.97
     - -10.96
   * - 0.6
     - -7.89
     - -10.74
     - -11.84
     - -7.57
     - -9.76
     - -10.00

S11 is given in dB, greatest from 5.15 to 5.925 GHz. At tt and ff_cold it stays at or below -10 dB with 0.3 to 0.4 nH on vss_in and 0.1 to 0.5 nH on vss, the ranges of section 2.3. The ground sweep ran only at these two corners and with 1 nH on vcc, so no run of the project crosses the three inductances at every corner; section 2.3 names the rows that fail at the ends of its ranges. The input P1dB of the testbenches' 0.3 nH on vss misses the specification at the slow cold corners (section 8), and less inductance on vss helps it. The sweep moves one pair of ideal wires to an ideal board. Coupling between the two wires, board inductance that they share, both pins on one wire and the substrate between the two grounds each break stability in the review's runs (doc/design_review.rst, section 11), so the two pins must take separate wires and separate board vias. None of those cases is in the testbenches.

7. Model
--------

model/bohvane_lna.sv is a real-number SystemVerilog model of the amplifier for receiver testbenches. With u the input plus its input-referred noise, the output is

::

   rf_out = env g f(u) + (1 - env) g_off rf_in
   f(u)   = u + A3 u^3 + A5 u^5                                      for |u| <= KNEE_V
   f(u)   = sign(u) (f(KNEE_V) + f'(KNEE_V) SPAN_V tanh((|u| - KNEE_V) / SPAN_V))   beyond
   env    = 0                                                        for t <= DEAD_NS
   env    = 1 - (1 + x) exp(-x),   x = (t - DEAD_NS) / RISE_NS       after

where t is the time since pd was released, g_off = 10^(ISOLATION_DB/20), and g is the gain at the channel frequency CHANNEL_GHZ. The model carries its gain and noise figure at 5.15, 5.5 and 5.925 GHz, and takes both in dB on the parabola through these three points, so an instance set to a band edge applies exactly the gain and noise figure fitted there. CHANNEL_GHZ must lie in the band, and the model stops with an error otherwise. The limiter starts with the polynomial's value and slope and follows the transistor compression curve through and beyond P1dB. The noise is a seeded Gaussian sample every STEP_PS with a one-sided density of (F - 1) k 290 K 50 ohm on the incident wave, so a run repeats. With NOISE at 0 the model schedules no noise steps at all, and with NOISE at 1 the steps pause while the amplifier is off. The wake-up is a dead time followed by the step response of two equal poles, which starts gently as the transistors' own rise does.

The model bench of the sign-off run (benches/model.py) sets the parameters at each corner from that corner's transistors. The gains come from one transient of the extracted core carrying three -40 dBm tones at 5.15, 5.5 and 5.925 GHz, fitted together by least squares, and the noise figures from .noise with a noiseless source and the 290 K term added. The gain is not taken from the S21 that it is held against. DEAD_NS, RISE_NS and ISOLATION_DB come from a pd release with a -30 dBm tone on the schematic transistors with the extracted wiring capacitance, because the same run on the extracted core takes about ten times longer (doc/failures.rst, section 19). The model's envelope is placed to cross 20 dB below the on gain where the transistors' envelope last rises through that level, and RISE_NS is the least-squares fit in dB over the rest of the rise. The model therefore never sits near its on gain while the transistors do not. A3 is fitted alone to the small-signal end of the compression ramp, from its start at -40 dBm to 6 dB below P1dB. A5 is fitted from there to 2 dB below P1dB with A3 held, and KNEE_V and SPAN_V to the ramp from 3 dB below P1dB to its end, all on the schematic transistors with the extracted wiring capacitance. Fitted jointly with A5 over a wider span, A3 came out smaller and left the model's two-tone IM3 1 to 2 dB below the transistors'. The ramp runs on the trapezoidal rule, because Gear's damping at 32 points a period moved the transistors' P1dB by 0.17 dB at tt.

The bench then runs the model's self-checking testbench in Icarus. It checks the gain and noise figure at the three band points, pd isolation, the output around power-up and pd with unknown controls, and the wake-up envelope against the transistors' at six instants after the release (25, 50, 75 and 100 % of the transistors' 1 dB wake time, and 50 and 90 % of DEAD_NS). At each instant the model must lie within 3 dB of the transistors where they are within 20 dB of their on gain, and at least 20 dB below its on gain where they are not. The testbench also runs the model's own compression ramp and two tones. The rows below compare the model with the transistors at every corner.

- model_s21: the gain of the model's own -40 dBm run at 5.5 GHz against S21 of the extracted core from .sp, at most |model_s21.worst| apart.
- model_edge_s21: the same at 5.15 and 5.925 GHz, the worse edge at most |model_edge_s21.worst| apart.
- iip3: two tones at 5.495 and 5.505 GHz held at -60, -50, -40 and -30 dBm a tone. The intercept comes from the lowest pair of levels whose IM3 rises 3 dB a dB. The least is |iip3.worst|.
- p1db_error: the model's input P1dB from its own ramp against the transistors', at most |p1db_error.worst| apart.
- iip3_error and iip3_transistors: a two-tone at -30 dBm a tone on the schematic transistors with the extracted wiring capacitance. The model's IIP3 at that level is at most |iip3_error.worst| above the transistors', and the transistors' own IIP3 is at least |iip3_transistors.worst|.
- model_failures: failed checks of the testbench, at most |model_failures.worst|.

7.1 Parameters at each corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. include:: datasheet_values.rst
   :start-after: .. block: model
   :end-before: .. end: model

7.2 Limits of the model
~~~~~~~~~~~~~~~~~~~~~~~

The model carries gain and noise figure at its channel, compression and limiting, a third- and fifth-order transfer, pd isolation, the wake-up after pd is released and the behaviour with unknown controls. It must not be used beyond the limits below.

- It is memoryless, so it has no AM-PM conversion and no bias response to the signal's envelope. The transistors' two-tone IM3 is higher than a memoryless transfer fitted to their single-tone compression gives, so the model's IIP3 reads above the transistors' at -30 dBm a tone (row iip3_error). The transistors' figure (row iip3_transistors) is the one to design to.
- It has no frequency response and no delay. One instance applies the gain and noise figure of its CHANNEL_GHZ to every input frequency, so a signal wider than one channel sees a flat gain, and the output is in phase with the input.
- It has no port match and no reverse path. rf_in is taken as the incident wave on a matched input and rf_out as the voltage on a 50 ohm load, so S11, S22 and S12 are not modelled and a mismatched source or load is not seen.
- Its transfer is odd, so it makes no second-order products (no IM2, no second harmonic), and its third and fifth harmonics are not filtered by the output match as the transistors' are.
- Its parameters exist only at the sign-off corners. Nothing is interpolated in temperature or supply between them, and the defaults are the typical corner's. A testbench that needs the least gain, the greatest noise figure or the least isolation must load that corner's file from section 7.1.
- Its noise is white over the band of its samples (half of 1 / STEP_PS) and does not change with the signal level.
- Its limiting is extrapolated past the end of the transistor compression ramp (-8.4 dBm of available input), and it does not model the collector swing past the maximum input of section 6.2.
- The pd-high path is a constant gain in phase with the input. During the dead time the transistors' output passes through a null and a step about 35 dB below the on gain as the first stage starts, and the model leaves both out.
- It turns off at once when pd is asserted or vcc or iref is lost. An X or Z on pd, vcc or iref also turns it off.
- The output is evaluated when rf_in or a control changes, and at every noise step. A held input therefore does not follow the wake-up envelope until it next changes.

7.3 Use in a receiver testbench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model's ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Type
     - Description
   * - rf_in
     - real, V
     - incident wave at the matched 50 ohm input, which is half the source EMF
   * - rf_out
     - real, V
     - voltage on the 50 ohm load
   * - pd
     - logic
     - power-down, active high
   * - vcc
     - logic
     - supply present
   * - iref
     - logic
     - reference current present

Its parameters are listed below. The sign-off run's model bench writes the first thirteen at each corner into build/signoff/bohvane/spec/model/CORNER/model_params.txt, with the netlist that each comes from, and section 7.1 gives their values. The defaults in model/bohvane_lna.sv and model/bohvane_lna_tb.sv and the values in model/sample_params.txt are the typical corner's, written by ``python3 model/defaults.py RUN --commit COMMIT``, and each of these files names the run and the commit it came from. ``python3 model/run.py PARAMS OUTDIR`` runs the testbench on any parameter file, and ``--wake FILE`` adds the envelope check against a wake_points.txt of the same run. ``make linearity`` sweeps the model's two tones from -40 to 0 dBm at every corner's file.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Parameter
     - Meaning
   * - GAIN_LOW_DB, GAIN_DB, GAIN_HIGH_DB
     - small-signal gain at 5.15, 5.5 and 5.925 GHz (dB)
   * - NF_LOW_DB, NF_DB, NF_HIGH_DB
     - noise figure at 5.15, 5.5 and 5.925 GHz (dB)
   * - A3, A5
     - third- and fifth-order terms of the transfer, on the incident wave (1/V^2, 1/V^4)
   * - KNEE_V, SPAN_V
     - input amplitude where the limiting starts, and the scale of its tanh (V)
   * - DEAD_NS
     - time after pd is released during which the amplifier stays off (ns)
   * - RISE_NS
     - time constant of the two-pole rise after the dead time (ns)
   * - ISOLATION_DB
     - gain with pd high (dB)
   * - CHANNEL_GHZ
     - channel frequency whose gain and noise figure the instance applies, 5.15 to 5.925 (GHz, default 5.5)
   * - NOISE
     - noise on or off
   * - SEED
     - seed of the noise
   * - STEP_PS
     - time step of the noise samples (ps)

8. Status
---------

.. include:: datasheet_values.rst
   :start-after: .. block: run
   :end-before: .. end: run

Behind the package ground of the testbenches one row of the specification misses: input P1dB at the slow cold corners. The own rows that follow from it miss as well, and so does p2_headroom. Every missed row stands in signoff/pending, so the verdict is SIGNOFF OPEN and not SIGNOFF PASS.

- ip1db. Input P1dB is |ip1db.worst| against -18 dBm. The output current returns through the 0.3 nH of vss, whose voltage reaches stage 1 through Q1's Cbc and the b1 and e1 wiring. That raises the gain by about 1.3 dB and compresses stage 1 early. The trims of the coils, C3 and the bias resistors that were tried are in doc/failures.rst, section 45. Less inductance on vss, or Q1's wiring kept off vss, is where the margin is. With vss at 0.5 nH, the end of the range of section 2.3, input P1dB also misses at tt and ff_cold.
- ip1db_mismatch_cold, model_ip1db and iip3_transistors follow from the same cause at the cold corners.
- p2_headroom. P2 keeps |p2_headroom.worst| of source-drain voltage against 0.2 V. Its drain sits at Q2's base voltage plus the base-compensation drop, and three attempts did not reach 0.2 V without giving up RE2's degeneration (doc/failures.rst, section 27).
- cf_short_s21. With Cf shorted, Rf pulls Q2's base up towards its collector, so Q2's current and S21 rise and s21_min still passes. cf_short_power catches the same patch by the power row.

The sign-off's extraction carries no wire resistance. layout/wiring.py measures the drawn wiring with KLayout's resistance extractor, and the wired bench adds the measured paths to the extracted core (README, section 1), at the worse of the kit's typical and maximum via resistance at 85 C.

Stage 1's mirror has no degeneration of its own, so its share of the Ic1 spread stays open (doc/design_review.rst, B3), although the row ic1_spread is met.

The two ground pins are modelled as separate ideal wires to an ideal board. Coupling between them, board inductance that they share, the substrate between the two grounds and an ESD discharge across them are not in the testbenches, and each breaks stability or stresses Q1 in the review's runs (section 6.5 and doc/design_review.rst, section 11). The 150 ohm rppd and 18 fF cap_cmim that damp LB are simulated but not yet drawn.

The stretch rows nf_stretch (noise figure at most 3 dB at tt) and s11_stretch (S11 at most -14 dB at tt) gate nothing. This run gives |nf_stretch.typ| and |s11_stretch.typ|, and section 3.1 gives their status.
