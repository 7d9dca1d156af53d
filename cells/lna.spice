* ------------------------------------------------------------------------------
* lna.spice  Bohvane top: core, the four coils and the input ground
* ------------------------------------------------------------------------------

.subckt lna rfin rfout vcc vss vss_in iref pd

xcore rf1 e1 c1 c2 rfout vcc vss iref pd  lna_core

* input match
* LB with C1 and Ctot resonates at 5.5 GHz. LE returns on its own ground pin,
* whose bond wires (0.3 nH) add to it, so LE is 0.1 nH for the 50 ohm real
* part. Stage 2's current returns on vss, and sharing its inductance with LE
* makes an oscillator.
xlb   rfin rf1 vss_in  coil l=1.7n
xle   e1   vss_in vss_in  coil l=0.1n

* LB damping
* Q1 with LB and the two ground pins forms a Colpitts loop near 21 GHz. 150 ohm
* in series with 18 fF across LB spoils LB's Q there and costs about 0.1 dB of
* NF in band.
xrdl  rfin ndl vss_in rppd w=2e-6 l=0.9e-6
xcdl  ndl  rf1 cap_cmim w=3.4e-6 l=3.4e-6

* stage 1 load, resonates the c1 node near the band centre
xl1   vcc  c1  vss  coil l=1.15n

* output match with C3
xlc   vcc  c2  vss  coil l=1.6n
.ends lna
