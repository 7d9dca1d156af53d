* noise.sp  Noise figure across the band from .noise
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
* Noiseless source and load
* ------------------------------------------------------------------------------
* ngspice 45 takes a resistor's instance temp relative to 27 C for its noise,
* so no setting holds the source at 290 K at every corner. The source is
* noiseless instead, inoise is the amplifier's own, and noise.py adds the
* 290 K source term. loadnoise=1 puts the load's noise back for comparison.
.param loadnoise=0
vs    vs   0    dc 0 ac 1
rs    vs   rfin 50 noisy=0
xdut  rfin rfout vcc die diein iref pd lna
xdi1  vcc rfin  diein diodevdd_2kv
xdi2  vcc rfin  diein diodevss_2kv
xdo1  vcc rfout die diodevdd_2kv
xdo2  vcc rfout die diodevss_2kv
rl    rfout 0   50 noisy={loadnoise}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* contributions by device at 5.5 GHz
noise v(rfout) vs lin 1 5.5e9 5.5e9 1
set filetype=ascii
write noise_parts.raw

* 25 MHz steps put points on both band edges
noise v(rfout) vs lin 32 5.15e9 5.925e9

* The one-point run with its summary made plot noise1 alone, so the band
* run's densities are noise2 and its integrated noise the current plot.
setplot noise2
wrdata noise.dat inoise_spectrum
.endc
.end
