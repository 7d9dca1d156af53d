* ------------------------------------------------------------------------------
* lna.spice  Bohvane top: core and the four coils
* ------------------------------------------------------------------------------

.subckt lna rfin rfout vcc vss iref pd

xcore rf1 e1 c1 c2 rfout vcc vss iref pd  lna_core

* input match
* LB with C1 and Ctot resonates at 5.5 GHz, LE sets the 50 ohm real part
xlb   rfin rf1 vss  coil l=1.7n
xle   e1   vss vss  coil l=0.4n

* stage 1 load, resonates the c1 node near the band centre
xl1   vcc  c1  vss  coil l=1.15n

* output match with C3
xlc   vcc  c2  vss  coil l=1.6n
.ends lna
