* tran.sp  Power-up, wake from pd and gain of the whole amplifier
.include cells/coil.spice
.include cells/lna.spice

* ------------------------------------------------------------------------------
* Supplies, reference and power-down
* ------------------------------------------------------------------------------
* pd starts high, is released at 90 ns and asserted again at 290 ns. The
* reference keeps drawing its current all the time, as the receiver does.
vcc   vcc   0     pwl(0 0 5n {vdd})
vpd   pdi   0     pwl(0 0 5n {vdd} 90n {vdd} 90.1n 0 290n 0 290.1n {vdd})
rpd   pdi   pd    1k
vref  iref  irefs 0
biref irefs 0     i = 100u*(temper+273.15)/300.15
riref irefs 0     1meg

* ------------------------------------------------------------------------------
* Tone at -30 dBm through 50 ohm, 50 ohm load
* ------------------------------------------------------------------------------
vs    vs    0     sin(0 20m 5.5e9)
rs    vs    rfin  50
xdut  rfin  rfout vcc 0 iref pd lna
xdi1  vcc   rfin  0 diodevdd_2kv
xdi2  vcc   rfin  0 diodevss_2kv
xdo1  vcc   rfout 0 diodevdd_2kv
xdo2  vcc   rfout 0 diodevss_2kv
rl    rfout 0     50

.control
save v(vs) v(rfout) v(pd) vcc#branch vref#branch
tran 5.6p 370n 0 5.6p

* supply current less the reference current that leaves by the iref pin
let i_vcc = -vcc#branch - vref#branch
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata tran.dat v(vs) v(rfout) v(pd) i_vcc
.endc
.end
