* dc.sp  Bias currents and supply power after power-up
.include cells/coil.spice
.include cells/lna.spice

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
* vcc is fed from the ideal source through the package (bond wire and pad,
* 1 nH and 0.1 ohm). The core's ground (vss) and the input ground (vss_in)
* reach the board each through its own bond wires, 0.3 nH and 0.02 ohm.
.param lsupply=1n lground=0.3n lground_in=0.3n iref_scale=1
vsup  vsup 0    pwl(0 0 10n {vdd})
rsup  vsup vpkg 0.1
lsup  vpkg vcc  {lsupply}
lgnd  die  gpkg {lground}
rgnd  gpkg 0    0.02
lgin  diein gpin {lground_in}
rgin  gpin 0    0.02
vpd   pdi  0    0
rpd   pdi  pd   1k
biref iref 0    i = {iref_scale}*100u*(temper+273.15)/300.15
riref iref 0    1meg

* ------------------------------------------------------------------------------
* Amplifier between 50 ohm terminations
* ------------------------------------------------------------------------------
xdut  rfin rfout vcc die diein iref pd lna
xdi1  vcc rfin  diein diodevdd_2kv
xdi2  vcc rfin  diein diodevss_2kv
xdo1  vcc rfout die diodevdd_2kv
xdo2  vcc rfout die diodevss_2kv
rs    rfin  0 50
rl    rfout 0 50

.control
save vsup vsup#branch vcc xdut.xcore.xbias_n2 l.xdut.xl1.lw#branch l.xdut.xlc.lw#branch
tran 0.1n 300n 0 0.5n

* power at the ideal source, so the package loss is counted
let psup = -v(vsup)*vsup#branch
meas tran pavg avg psup from=250n to=300n
meas tran ic1  avg l.xdut.xl1.lw#branch from=250n to=300n
meas tran ic2  avg l.xdut.xlc.lw#branch from=250n to=300n

* P2's source-drain voltage, from vcc inside the package. The extracted core
* names P2's drain xbias_n2 from its label in the layout.
let p2_vsd = v(vcc) - v(xdut.xcore.xbias_n2)
meas tran p2_headroom_v avg p2_vsd from=250n to=300n

let power_mw = pavg*1000
let ic1_ma = ic1*1000
let ic2_ma = ic2*1000
print power_mw ic1_ma ic2_ma p2_headroom_v
.endc
.end
