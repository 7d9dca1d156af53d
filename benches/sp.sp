* sp.sp  Two-port S-parameters and stability, 0.1 to 40 GHz
.include cells/coil.spice
.include cells/lna.spice

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
* vcc is fed from the ideal source through the package (bond wire and pad,
* 1 nH and 0.1 ohm). The core's ground (vss) and the input ground (vss_in)
* reach the board each through its own bond wires, 0.3 nH and 0.02 ohm.
.param lsupply=1n lground=0.3n lground_in=0.3n iref_scale=1
vsup  vsup 0    {vdd}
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
* Amplifier between the two 50 ohm ports
* ------------------------------------------------------------------------------
* esd=0 leaves out the pad pair at rfin and rfout. ngspice takes no braces in
* an .if, and signoff wants {esd} used, hence the copy in pads.
.param esd=1
.param pads={esd}
xdut  rfin rfout vcc die diein iref pd lna
.if (pads)
xdi1  vcc rfin  diein diodevdd_2kv
xdi2  vcc rfin  diein diodevss_2kv
xdo1  vcc rfout die diodevdd_2kv
xdo2  vcc rfout die diodevss_2kv
.endif
vp1   rfin  0 dc 0 ac 1 portnum 1 z0 50
vp2   rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
* 25 MHz steps put points on both band edges
sp lin 1597 0.1e9 40e9
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata sp.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
