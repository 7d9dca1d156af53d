* noise_pad.sp  Matched attenuator through the noise bench's source
.param ratio=2

* ------------------------------------------------------------------------------
* Source and load as in benches/noise.sp
* ------------------------------------------------------------------------------
.param loadnoise=0
vs    vs   0    dc 0 ac 1
rs    vs   rfin 50 noisy=0
rl    rfout 0   50 noisy={loadnoise}

* ------------------------------------------------------------------------------
* T pad, power ratio L between 50 ohm ends
* ------------------------------------------------------------------------------
* Voltage ratio k = sqrt(L): series arms 50 (k - 1)/(k + 1), shunt arm
* 100 k/(k^2 - 1). Its resistors make noise at the circuit temperature.
.param k={sqrt(ratio)}
rsa   rfin  mid   {50*(k-1)/(k+1)}
rsh   mid   0     {100*k/(k*k-1)}
rsb   mid   rfout {50*(k-1)/(k+1)}

* The test sets the variables ratio and celsius with ngspice -D.
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
alterparam ratio=$ratio
reset
option temp=$celsius
noise v(rfout) vs lin 32 5.15e9 5.925e9
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
.end
