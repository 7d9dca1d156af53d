* ------------------------------------------------------------------------------
* lna_stage2.spice  Shunt-feedback gain stage and output coupling
* ------------------------------------------------------------------------------

.subckt lna_stage2 c1 b2 c2 rfout vss

* interstage coupling
* 1.0 pF. A smaller C2 loads the c1 tank less, so L1 can stay at 1.15 nH for
* a centred response, and the tank's own resistance keeps stage 1's gain and
* the NF at ss_hot.
xc2   c1 b2  cap_cmim w=26.00e-6 l=26.00e-6

* gain device, 7.8 mA for the output compression point. Two Nx=5 devices,
* not one Nx=10: the kit draws each instance's area apart, so two cut
* Q2's share of the mirror error by a factor of 1.4.
xq2a  cq2 b2 e2 vss npn13G2 Nx=5
xq2b  cq2 b2 e2 vss npn13G2 Nx=5

* emitter degeneration
* rsil, 11 ohm, 86 mV at 7.8 mA. Its +3100 ppm/K against the rhigh of QR2's
* emitter turns the PTAT reference into a near-constant Ic2. Drawn 11.27 ohm
* at 27 C, so that with Q2's 0.30 ohm of emitter and ground wiring it keeps
* the schematic's ratio to RER2 with QR2's 1.24 ohm.
xre2  e2 vss vss rsil w=10e-6 l=14.85e-6

* shunt feedback, 160 ohm, Cf 2.0 pF blocks DC
xrf   cq2 fb vss rppd w=2e-6 l=0.962e-6
xcf   fb b2  cap_cmim w=36.5e-6 l=36.5e-6

* output match
* 2.5 pF in series, with LC of 1.6 nH to vcc, brings 50 ohm up to the
* collector. A smaller LC lowers S22 at ff_cold, where mismatch spreads it
* most, but costs P1dB at ss_cold_rcbcs (0.17 dB from 1.6 to 1.5 nH), and
* LC is set where both keep room over the mismatch samples.
xc3   cq2 rfout  cap_cmim w=41.00e-6 l=41.00e-6

* collector feed drop
* 8 ohm lowers Q2's Vce by about 60 mV for the ff_cold P1dB drive. 20 pF,
* four devices under the MIM area rule, keeps it out of the output match.
xrc2  c2 cq2 vss rppd w=40e-6 l=1e-6
xcc2a c2 cq2 cap_cmim w=57.5e-6 l=57.5e-6
xcc2b c2 cq2 cap_cmim w=57.5e-6 l=57.5e-6
xcc2c c2 cq2 cap_cmim w=57.5e-6 l=57.5e-6
xcc2d c2 cq2 cap_cmim w=57.5e-6 l=57.5e-6
.ends lna_stage2
