* ------------------------------------------------------------------------------
* lna_stage1.spice  Input transconductor, emitter-degenerated
* ------------------------------------------------------------------------------

.subckt lna_stage1 rf1 b1 c1 e1 gnd

* input coupling
* 2.0 pF, series resonance with LB and Ctot at 5.5 GHz
xc1   rf1 b1  cap_cmim w=36.51e-6 l=36.51e-6

* transconductor
* three Nx=8 devices at 1.2 mA each: rb and re sit inside the Cex loop, and
* the third device lowers them enough to hold NF at ss_hot
xq1a  c1 b1 e1 gnd npn13G2 Nx=8
xq1b  c1 b1 e1 gnd npn13G2 Nx=8
xq1c  c1 b1 e1 gnd npn13G2 Nx=8

* base-emitter padding
* 0.4 pF, Ctot near 0.65 pF with the junctions, sets gm/Ctot for 50 ohm with LE
xcex  b1 e1  cap_cmim w=16.33e-6 l=16.33e-6
.ends lna_stage1
