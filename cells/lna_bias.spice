* ------------------------------------------------------------------------------
* lna_bias.spice  Reference mirror, stage mirrors and power-down
* ------------------------------------------------------------------------------

.subckt lna_bias vcc gnd iref pd b1 b2

* ------------------------------------------------------------------------------
* PMOS mirror
* ------------------------------------------------------------------------------
* 16 um by 2 um fingers, 10 uA each. Long and wide, so P2 still copies
* within 2% with 0.2 V across it, the drop left above Q2's base bias.
xp0   iref iref vcc vcc sg13_lv_pmos w=160e-6  l=2e-6 ng=10 as=35.2e-12  ad=30.4e-12  ps=196.4e-6 pd=163.8e-6
xp1   n1   iref vcc vcc sg13_lv_pmos w=240e-6  l=2e-6 ng=15 as=48e-12    ad=48e-12    ps=262e-6   pd=262e-6
xp2   n2   iref vcc vcc sg13_lv_pmos w=1120e-6 l=2e-6 ng=70 as=217.6e-12 ad=212.8e-12 ps=1179e-6  pd=1147e-6

* ------------------------------------------------------------------------------
* Stage 1 mirror, 1:24
* ------------------------------------------------------------------------------
* QR1 Nx=1 against three Nx=8. Its emitter rppd is 24 x 1.38 ohm, the series
* resistance of LE, and its base rhigh is 24 x RB1, so the drops match.
xqr1  n1 bq1 eq1 gnd npn13G2 Nx=1
xrer1 eq1 gnd gnd rppd  w=6.029e-6 l=0.5e-6
xrbr1 n1  bq1 gnd rhigh w=1e-6     l=50.58e-6
xcb1  n1  gnd     cap_cmim w=36.5e-6 l=36.5e-6

* ballast, 3.0 kohm keeps its noise current small at b1
xrb1  n1  b1  gnd rhigh w=1e-6     l=2e-6

* ------------------------------------------------------------------------------
* Stage 2 mirror, 1:10
* ------------------------------------------------------------------------------
* QR2 Nx=1 against Nx=10, emitter 10 x RE2 and base 10 x RB2
xqr2  n2 bq2 eq2 gnd npn13G2 Nx=1
xrer2 eq2 gnd gnd rppd  w=1.5385e-6 l=0.5e-6
xrbr2 n2  bq2 gnd rhigh w=1e-6      l=6.02e-6
xcb2  n2  gnd     cap_cmim w=36.5e-6 l=36.5e-6

* ballast, 0.87 kohm, short to save headroom
xrb2  n2  b2  gnd rhigh w=1e-6      l=0.5e-6

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
xinvn pdb  pd  gnd gnd sg13_lv_nmos w=1e-6  l=0.13e-6      as=0.34e-12 ad=0.34e-12 ps=2.68e-6  pd=2.68e-6
xinvp pdb  pd  vcc vcc sg13_lv_pmos w=2e-6  l=0.13e-6      as=0.68e-12 ad=0.68e-12 ps=4.68e-6  pd=4.68e-6

* The pull-up carries the whole reference current while pd is high, since
* the receiver's generator keeps drawing it, and must still hold the mirror
* gate within a few mV of vcc.
xpu   iref pdb vcc vcc sg13_lv_pmos w=20e-6 l=0.13e-6 ng=4 as=5.3e-12  ad=3.8e-12  ps=32.12e-6 pd=21.52e-6

* bias clamps
xcl1  n1   pd  gnd gnd sg13_lv_nmos w=2e-6  l=0.13e-6      as=0.68e-12 ad=0.68e-12 ps=4.68e-6  pd=4.68e-6
xcl2  n2   pd  gnd gnd sg13_lv_nmos w=2e-6  l=0.13e-6      as=0.68e-12 ad=0.68e-12 ps=4.68e-6  pd=4.68e-6
.ends lna_bias
