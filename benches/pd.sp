* pd.sp  Power-down: supply current and isolation with pd held high
.include cells/coil.spice
.include cells/lna.spice

* ------------------------------------------------------------------------------
* Supply through the package, reference and power-down
* ------------------------------------------------------------------------------
* The run starts from the operating point with pd high, so the bias is
* already off and 12 ns of tone measure the settled off state. The reference
* keeps drawing its current, as the receiver does.
* The core's ground (vss) and the input ground (vss_in) reach the board each
* through its own bond wires, 0.3 nH and 0.02 ohm.
.param lsupply=1n lground=0.3n lground_in=0.3n iref_scale=1
vsup  vsup  0     {vdd}
rsup  vsup  vpkg  0.1
lsup  vpkg  vcc   {lsupply}
lgnd  die   gpkg  {lground}
rgnd  gpkg  0     0.02
lgin  diein gpin {lground_in}
rgin  gpin  0     0.02
vpd   pdi   0     {vdd}
rpd   pdi   pd    1k
vref  iref  irefs 0
biref irefs 0     i = {iref_scale}*100u*(temper+273.15)/300.15
riref irefs 0     1meg

* ------------------------------------------------------------------------------
* Tone at -30 dBm through 50 ohm, 50 ohm load
* ------------------------------------------------------------------------------
bvs   vs    0     v = 20m*sin(6.283185307*5.5e9*time)
rs    vs    rfin  50
xdut  rfin  rfout vcc die diein iref pd lna
xdi1  vcc   rfin  diein diodevdd_2kv
xdi2  vcc   rfin  diein diodevss_2kv
xdo1  vcc   rfout die diodevdd_2kv
xdo2  vcc   rfout die diodevss_2kv
rl    rfout 0     50

.control
save v(vs) v(rfout) v(pd) v(vcc) vsup#branch vref#branch
tran 5.6p 12n 0 5.6p

* supply current less the reference current that leaves by the iref pin
let i_vcc = -vsup#branch - vref#branch
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata pd.dat v(vs) v(rfout) v(pd) v(vcc) i_vcc
.endc
.end
