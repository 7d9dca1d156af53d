* tran.sp  Power-up, wake from pd and gain of the whole amplifier
.include cells/coil.spice
.include cells/lna.spice

* ------------------------------------------------------------------------------
* Supply through the package, reference and power-down
* ------------------------------------------------------------------------------
* pd starts high, is released at 90 ns and asserted again at 440 ns. The
* reference keeps drawing its current all the time, as the receiver does.
* The gain window (340 to 380 ns) starts 250 ns after the release, about
* 105 ns beyond the slowest wake-up so far (145 ns at ff_cold), because the
* bias may still change. tran.py fails a run that settles inside the window.
* The core's ground (vss) and the input ground (vss_in) reach the board each
* through its own bond wires, 0.3 nH and 0.02 ohm.
.param lsupply=1n lground=0.3n lground_in=0.3n iref_scale=1
vsup  vsup  0     pwl(0 0 5n {vdd})
rsup  vsup  vpkg  0.1
lsup  vpkg  vcc   {lsupply}
lgnd  die   gpkg  {lground}
rgnd  gpkg  0     0.02
lgin  diein gpin {lground_in}
rgin  gpin  0     0.02
vpd   pdi   0     pwl(0 0 5n {vdd} 90n {vdd} 90.1n 0 440n 0 440.1n {vdd})
rpd   pdi   pd    1k
vref  iref  irefs 0
biref irefs 0     i = {iref_scale}*100u*(temper+273.15)/300.15
riref irefs 0     1meg

* ------------------------------------------------------------------------------
* Tone at -30 dBm through 50 ohm, 50 ohm load
* ------------------------------------------------------------------------------
* The tone is gated off from 380 to 430 ns, both whole periods, so the kick
* rings down at rfout on a quiet output.
vgate gate  0     pwl(0 1 380n 1 380.01n 0 430n 0 430.01n 1)
bvs   vs    0     v = 20m*sin(6.283185307*5.5e9*time)*v(gate)
rs    vs    rfin  50
xdut  rfin  rfout vcc die diein iref pd lna
xdi1  vcc   rfin  diein diodevdd_2kv
xdi2  vcc   rfin  diein diodevss_2kv
xdo1  vcc   rfout die diodevdd_2kv
xdo2  vcc   rfout die diodevss_2kv
rl    rfout 0     50

* ------------------------------------------------------------------------------
* Kick into stage 2
* ------------------------------------------------------------------------------
* A 10 V step in 20 ps through 1 fF puts 0.5 mA for 20 ps, 10 fC, into the
* base of Q2 at 400 ns. The capacitor is kept small because it loads the
* base node: 10 fF driven the same way moved the gain by 0.04 dB at tt.
vkick kick  0     pwl(0 0 400n 0 400.02n 10)
ckick kick  xdut.xcore.b2 1f

.control
save v(vs) v(rfout) v(pd) vsup#branch vref#branch
tran 5.6p 520n 0 5.6p

* supply current less the reference current that leaves by the iref pin
let i_vcc = -vsup#branch - vref#branch
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata tran.dat v(vs) v(rfout) v(pd) i_vcc
.endc
.end
