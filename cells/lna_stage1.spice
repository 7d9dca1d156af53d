* ------------------------------------------------------------------------------
* lna_stage1.spice  Input transconductor, emitter-degenerated
* ------------------------------------------------------------------------------

.subckt lna_stage1 rf1 b1 c1 e1 vss

* input coupling
* 2.0 pF, series resonance with LB and Ctot at 5.5 GHz
xc1   rf1 b1  cap_cmim w=36.51e-6 l=36.51e-6

* transconductor
* three Nx=8 devices at 1.2 mA each: rb and re sit inside the Cex loop, and
* the third device lowers them enough to hold NF at ss_hot
xq1a  cq b1 e1 vss npn13G2 Nx=8
xq1b  cq b1 e1 vss npn13G2 Nx=8
xq1c  cq b1 e1 vss npn13G2 Nx=8

* base-emitter padding
* 0.4 pF, Ctot near 0.65 pF with the junctions, sets gm/Ctot for 50 ohm with LE
xcex  b1 e1  cap_cmim w=16.33e-6 l=16.33e-6

* collector feed drop
* 15 ohm lowers Q1's Vce by 40 to 70 mV, so its collector peak at the P1dB
* drive stays under 1.55 V at ff_hot. 20 pF, four devices under the MIM
* area rule, keeps it out of the L1 tank. A bypassed resistor in the emitter
* instead would look capacitive below the LE resonance and make the base
* resistance negative.
xrc1  c1 cq vss rppd w=20e-6 l=1e-6
xcc1a c1 cq cap_cmim w=57.5e-6 l=57.5e-6
xcc1b c1 cq cap_cmim w=57.5e-6 l=57.5e-6
xcc1c c1 cq cap_cmim w=57.5e-6 l=57.5e-6
xcc1d c1 cq cap_cmim w=57.5e-6 l=57.5e-6
.ends lna_stage1
