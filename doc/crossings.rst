Bohvane crossings
=================

The locked corners set each row's worst case for the plan's directions of process, supply and temperature. The crossings below cover the cases between them that the specification names: slow and cold, fast and hot at the low supply, and the passives against the transistors at both ends of the temperature range. Every figure comes from one run of ``make crossings`` (``signoff sim benches/crossings.toml dc sp noise tran p1db --samples 0``, 5 min 21 s on 8 cores), on the extracted core with the lumped coils. p1db runs the schematic transistors with the extracted wiring capacitance.

1. Corners
----------

The crossings are defined in benches/crossings.toml, which includes signoff/bohvane.toml and adds the corners that CI does not run. Three of them are corners of signoff/bohvane.toml as well, so CI covers them.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 10 10 10 10 20

   * - Crossing
     - Process
     - vcc
     - Temp
     - res
     - cap
     - hbt
     - In CI
   * - ss_cold
     - ss
     - 1.14
     - -40
     - wcs
     - bcs
     - wcs
     - yes, locked corner
   * - ff_cold
     - ff
     - 1.26
     - -40
     - wcs
     - wcs
     - bcs
     - yes, locked corner
   * - ss_cold_rcbcs
     - ss
     - 1.14
     - -40
     - bcs
     - bcs
     - wcs
     - yes, project corner
   * - ff_hot_low
     - ff
     - 1.14
     - 85
     - wcs
     - bcs
     - bcs
     - no
   * - ss_rcbcs_hot
     - ss
     - 1.14
     - 85
     - bcs
     - bcs
     - wcs
     - no
   * - ff_rcwcs_hot
     - ff
     - 1.26
     - 85
     - wcs
     - wcs
     - bcs
     - no

2. Results
----------

Each bench ran once at each crossing. The table gives the figures that the rows judge, with wake-up and supply power beside them.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Figure
     - ss_cold
     - ff_cold
     - ss_cold_rcbcs
     - ff_hot_low
     - ss_rcbcs_hot
     - ff_rcwcs_hot
     - Row
   * - S21 least (dB)
     - 15.671
     - 16.793
     - 14.895
     - 14.858
     - 12.943
     - 14.536
     - at least 11
   * - S21 variation (dB)
     - 0.865
     - 0.892
     - 0.992
     - 0.669
     - 0.888
     - 0.694
     - at most 1.5
   * - S11 greatest (dB)
     - -16.49
     - -18.72
     - -17.47
     - -14.30
     - -17.64
     - -18.79
     - at most -10
   * - NF greatest (dB)
     - 1.918
     - 1.764
     - 2.029
     - 2.429
     - 3.131
     - 2.740
     - at most 4
   * - mu least, 0.1 to 20 GHz
     - 1.0004
     - 1.0005
     - 1.0004
     - 1.0004
     - 1.0004
     - 1.0006
     - above 1
   * - mu least, 1 to 20 GHz
     - 1.0327
     - 1.0447
     - 1.0321
     - 1.0344
     - 1.0343
     - 1.0480
     - none
   * - Input P1dB, ramp (dBm)
     - -15.751
     - -14.868
     - -16.213
     - -14.013
     - -14.184
     - -13.283
     - at least -18
   * - Vce peak at P1dB (V)
     - 1.336
     - 1.487
     - 1.314
     - 1.348
     - 1.308
     - 1.456
     - at most 1.6
   * - Transient gain (dB)
     - 16.13
     - 17.27
     - 15.40
     - 15.24
     - 13.42
     - 14.93
     - at least 11
   * - Ring-down after the kick (ns)
     - 0.458
     - 0.452
     - 0.465
     - 0.445
     - 0.456
     - 0.344
     - at most 3
   * - Wake-up from pd (ns)
     - 89.4
     - 100.1
     - 78.2
     - 59.0
     - 52.9
     - 65.5
     - none
   * - Current with pd high, beyond iref (uA)
     - 0.17
     - 0.34
     - 0.02
     - 0.30
     - 0.04
     - 0.39
     - at most 5
   * - Gain with pd high (dB)
     - -27.7
     - -30.8
     - -27.1
     - -29.0
     - -27.1
     - -30.8
     - at most -20
   * - Supply power (mW)
     - 12.37
     - 15.42
     - 11.43
     - 15.78
     - 14.56
     - 18.00
     - at tt alone

Every row holds at every crossing, so none becomes a corner of its own beyond ss_cold_rcbcs, which the bias review added (doc/design_review.rst, B4). The run printed two rows as missed: power at ff_rcwcs_hot (18.00 mW) and the stretch row nf_stretch at ss_rcbcs_hot (3.13 dB). Both rows are defined at tt alone, by the specification, and ``--corner`` applies them at the crossings as well, so neither is a miss of its own row. ``make crossings`` exits non-zero for them.

3. Settled tones
----------------

``make p1db-steps CORNER=NAME`` holds single tones from -21 to -11 dBm and interpolates the 1 dB point from the settled gain. It was run at the three cold corners, on the same netlists as the ramp.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Held tones (dBm)
     - Ramp (dBm)
     - Ramp minus held (dB)
   * - ss_cold
     - -15.897
     - -15.751
     - +0.146
   * - ff_cold
     - -14.713
     - -14.868
     - -0.155
   * - ss_cold_rcbcs
     - -16.218
     - -16.213
     - +0.005

The settled margin against -18 dBm is at least 1.78 dB at these corners.
