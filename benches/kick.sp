* kick.sp  Ring-down into a band-pass load with the package in the supply
.include cells/coil.spice
.include cells/lna.spice

* ------------------------------------------------------------------------------
* Supply through the package, reference and power-down
* ------------------------------------------------------------------------------
* The run starts from the operating point with pd low and no tone, so the
* output is quiet until the kick.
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
vpd   pdi   0     0
rpd   pdi   pd    1k
biref iref  0     i = {iref_scale}*100u*(temper+273.15)/300.15
riref iref  0     1meg

* ------------------------------------------------------------------------------
* 50 ohm source, band-pass load
* ------------------------------------------------------------------------------
* One series resonator at 5.5 GHz ahead of 50 ohm, as a filter after the
* amplifier: out of band the output sees a reactance, which is where a
* fast HBT with wcs passives may oscillate.
rs    rfin  0     50
xdut  rfin  rfout vcc die diein iref pd lna
xdi1  vcc   rfin  diein diodevdd_2kv
xdi2  vcc   rfin  diein diodevss_2kv
xdo1  vcc   rfout die diodevdd_2kv
xdo2  vcc   rfout die diodevss_2kv
lbp   rfout bp1   5n
cbp   bp1   bp2   0.1675p
rl    bp2   0     50

* ------------------------------------------------------------------------------
* Kick into stage 2
* ------------------------------------------------------------------------------
* 10 fC into the base of Q2 at 6 ns, as in the tran bench: a 10 V step in
* 20 ps through 1 fF.
vkick kick  0     pwl(0 0 6n 0 6.02n 10)
ckick kick  xdut.xcore.b2 1f

* The ring is read across the load resistor. rfout has no DC return through
* the band-pass load, so its level drifts back after the kick only through
* the ESD diodes' leakage, and Q2's collector carries the bias's own slow
* recovery (about 5 ns). Neither is a ringing mode, and a growing one shows
* at the load too.
.control
save v(bp2)
tran 5.6p 18n 0 5.6p
let v_ring = v(bp2)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata kick.dat v_ring
.endc
.end
