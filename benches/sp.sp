* sp.sp  Two-port S-parameters and stability, 0.1 to 20 GHz
.include cells/coil.spice
.include cells/lna.spice

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
* vcc is fed from the ideal source through the package (bond wire and pad,
* 1 nH and 0.1 ohm). Ground is ideal unless lground is set.
.param lsupply=1n
vsup  vsup 0    {vdd}
rsup  vsup vpkg 0.1
lsup  vpkg vcc  {lsupply}
vpd   pdi  0    0
rpd   pdi  pd   1k
biref iref 0    i = 100u*(temper+273.15)/300.15
riref iref 0    1meg

* ------------------------------------------------------------------------------
* Amplifier between the two 50 ohm ports
* ------------------------------------------------------------------------------
* esd=0 leaves out the pad pair at rfin and rfout. lground puts a common
* inductance between the die ground (the amplifier and the pad pair) and the
* board (ports, sources and reference). At lground=0 the die ground is node 0
* itself, so the default netlist is unchanged. ngspice takes no braces in an
* .if, and signoff wants {esd} used, hence the copy in pads.
.param esd=1 lground=0
.param pads={esd}
.if (lground > 0)
lgnd  die  0     {lground}
xdut  rfin rfout vcc die iref pd lna
.if (pads)
xdi1  vcc rfin  die diodevdd_2kv
xdi2  vcc rfin  die diodevss_2kv
xdo1  vcc rfout die diodevdd_2kv
xdo2  vcc rfout die diodevss_2kv
.endif
.else
xdut  rfin rfout vcc 0 iref pd lna
.if (pads)
xdi1  vcc rfin  0 diodevdd_2kv
xdi2  vcc rfin  0 diodevss_2kv
xdo1  vcc rfout 0 diodevdd_2kv
xdo2  vcc rfout 0 diodevss_2kv
.endif
.endif
vp1   rfin  0 dc 0 ac 1 portnum 1 z0 50
vp2   rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
* 25 MHz steps put points on both band edges
sp lin 797 0.1e9 20e9
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata sp.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
