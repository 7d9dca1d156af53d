* ------------------------------------------------------------------------------
* lna_bias.spice  Reference mirror, stage mirrors and power-down
* ------------------------------------------------------------------------------

.subckt lna_bias vcc vss iref pd b1 b2

* ------------------------------------------------------------------------------
* PMOS mirror
* ------------------------------------------------------------------------------
* 8 um by 1 um fingers, 10 uA each. The iref current alone pulls the shared
* gate down after pd is released, so the gate area sets the wake-up time.
* P2 keeps 0.123 V at ss_cold and 0.166 V at ss_cold_rcbcs (dc bench,
* extracted core), since its drain sits at Q2's base voltage plus RB2's drop.
xp0   iref iref vcc vcc sg13_lv_pmos w=80e-6   l=1e-6 ng=10  as=17.76e-12  ad=14.8e-12   ps=100.44e-6  pd=83.7e-6
xp1   n1   iref vcc vcc sg13_lv_pmos w=224e-6  l=1e-6 ng=28  as=44.2e-12   ad=41.44e-12  ps=249.98e-6  pd=234.36e-6
xp2   n2   iref vcc vcc sg13_lv_pmos w=720e-6  l=1e-6 ng=90  as=136.16e-12 ad=133.2e-12  ps=770.04e-6  pd=753.3e-6

* dummies, one drain strip at each end of the row and one in the middle, tied
* to vcc
xpd   vcc  iref vcc vcc sg13_lv_pmos w=48e-6   l=1e-6 ng=6   as=12.04e-12  ad=8.88e-12   ps=68.08e-6   pd=50.22e-6

* ------------------------------------------------------------------------------
* Stage 1 mirror, 1:12, PTAT
* ------------------------------------------------------------------------------
* QR1 is two Nx=1 devices at Q1's current density; the kit draws each
* instance's area apart, so two average better than one. Emitter 12 x R(LE),
* base compensation 12 x RB1.
xqr1a n1 bq1 eq1 vss npn13G2 Nx=1
xqr1b n1 bq1 eq1 vss npn13G2 Nx=1
* RER1 is 12 x (R(LE) + 0.068 ohm of Q1's drawn emitter path) less the
* 0.58 ohm of QR1's own emitter and ground wiring, 16.60 ohm at 27 C
xrer1 eq1 vss vss rppd  w=36e-6     l=2.03e-6
xrbr1 n1  bq1 vss rhigh w=1e-6      l=25.3e-6
xcb1  n1  vss     cap_cmim w=36.5e-6 l=36.5e-6

* ballast, 3.0 kohm keeps its noise current small at b1
xrb1  n1  b1  vss rhigh w=1e-6      l=2e-6

* ------------------------------------------------------------------------------
* Stage 2 mirror, 1:8.6, near constant over temperature
* ------------------------------------------------------------------------------
* QR2 is two Nx=1 devices, since the kit draws each instance's area apart and
* one device would spread Ic2 past its row. At 1:8.6 they run at 57% of Q2's
* current density, and RER2 makes up the 15 mV of Vbe between them. The
* emitter rhigh (-2300 ppm/K) against RE2's rsil (+3100 ppm/K) offsets the
* PTAT reference and Q2's self-heating, so Ic2 moves about 3% from -40 to
* 85 C where the reference moves 54%. rhigh spreads further than rsil over
* process, so bcs resistors leave Ic2 17% below ss_cold (ss_cold_rcbcs).
* RER2 is 40 um wide, 133 ohm and about 118 mV at 27 C. It sets Ic2 at
* 7.76 mA, since the ff_hot current of 8.63 mA already takes RE2's contacts to
* 99% of their limit. RBR2 (7.1 kohm) carries QR2's base current against
* RB2's drop, so it scales with the ratio.
xqr2a n2 bq2 eq2 vss npn13G2 Nx=1
xqr2b n2 bq2 eq2 vss npn13G2 Nx=1
xrer2 eq2 vss vss rhigh w=40e-6     l=3.78e-6
xrbr2 n2  bq2 vss rhigh w=1e-6      l=4.69e-6
xcb2  n2  vss     cap_cmim w=36.5e-6 l=36.5e-6

* ballast, 0.87 kohm, short to save headroom
xrb2  n2  b2  vss rhigh w=1e-6      l=0.5e-6

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
xinvn pdb  pd  vss vss sg13_lv_nmos w=1e-6  l=0.13e-6      as=0.34e-12 ad=0.34e-12 ps=2.68e-6  pd=2.68e-6
xinvp pdb  pd  vcc vcc sg13_lv_pmos w=2e-6  l=0.13e-6      as=0.68e-12 ad=0.68e-12 ps=4.68e-6  pd=4.68e-6

* The pull-up carries the whole reference current while pd is high, since
* the receiver's generator keeps drawing it, and must still hold the mirror
* gate within a few mV of vcc.
xpu   iref pdb vcc vcc sg13_lv_pmos w=20e-6 l=0.13e-6 ng=4 as=5.3e-12  ad=3.8e-12  ps=32.12e-6 pd=21.52e-6

* bias clamps
xcl1  n1   pd  vss vss sg13_lv_nmos w=2e-6  l=0.13e-6      as=0.68e-12 ad=0.68e-12 ps=4.68e-6  pd=4.68e-6
xcl2  n2   pd  vss vss sg13_lv_nmos w=2e-6  l=0.13e-6      as=0.68e-12 ad=0.68e-12 ps=4.68e-6  pd=4.68e-6
.ends lna_bias
