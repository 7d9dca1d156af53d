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
save vcc vcc#branch l.xdut.xl1.lw#branch l.xdut.xlc.lw#branch v(iref) v(xdut.xcore.b1) v(xdut.xcore.b2) v(xdut.xcore.xbias.n1) v(xdut.xcore.xbias.n2) v(xdut.xcore.xs2.e2) v(xdut.e1) v(xdut.c1) v(xdut.c2) v(xdut.xcore.xbias.eq2) v(xdut.xcore.xbias.eq1) v(xdut.e1)
tran 0.1n 300n 0 0.5n
let psup = -v(vcc)*vcc#branch
meas tran pavg avg psup from=250n to=300n
meas tran ic1  avg l.xdut.xl1.lw#branch from=250n to=300n
meas tran ic2  avg l.xdut.xlc.lw#branch from=250n to=300n
let power_mw = pavg*1000
let ic1_ma = ic1*1000
let ic2_ma = ic2*1000
print power_mw ic1_ma ic2_ma
meas tran vb1 avg v(xdut.xcore.b1) from=250n to=300n
meas tran vb2 avg v(xdut.xcore.b2) from=250n to=300n
meas tran vn1 avg v(xdut.xcore.xbias.n1) from=250n to=300n
meas tran vn2 avg v(xdut.xcore.xbias.n2) from=250n to=300n
meas tran ve2 avg v(xdut.xcore.xs2.e2) from=250n to=300n
meas tran ve1 avg v(xdut.e1) from=250n to=300n
meas tran viref avg v(iref) from=250n to=300n
meas tran veq2 avg v(xdut.xcore.xbias.eq2) from=250n to=300n
meas tran veq1 avg v(xdut.xcore.xbias.eq1) from=250n to=300n
meas tran veq avg v(xdut.e1) from=250n to=300n
.endc
.end
