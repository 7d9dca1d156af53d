* dc.sp  Bias currents and supply power after power-up
.include cells/coil.spice
.include cells/lna.spice

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vcc   vcc  0    pwl(0 0 10n {vdd})
vpd   pdi  0    0
rpd   pdi  pd   1k
biref iref 0    i = 100u*(temper+273.15)/300.15
riref iref 0    1meg

* ------------------------------------------------------------------------------
* Amplifier between 50 ohm terminations
* ------------------------------------------------------------------------------
xdut  rfin rfout vcc 0 iref pd lna
xdi1  vcc rfin  0 diodevdd_2kv
xdi2  vcc rfin  0 diodevss_2kv
xdo1  vcc rfout 0 diodevdd_2kv
xdo2  vcc rfout 0 diodevss_2kv
rs    rfin  0 50
rl    rfout 0 50

.control
save vcc vcc#branch l.xdut.xl1.lw#branch l.xdut.xlc.lw#branch
tran 0.1n 300n 0 0.5n
let psup = -v(vcc)*vcc#branch
meas tran pavg avg psup from=250n to=300n
meas tran ic1  avg l.xdut.xl1.lw#branch from=250n to=300n
meas tran ic2  avg l.xdut.xlc.lw#branch from=250n to=300n
let power_mw = pavg*1000
let ic1_ma = ic1*1000
let ic2_ma = ic2*1000
print power_mw ic1_ma ic2_ma
.endc
.end
