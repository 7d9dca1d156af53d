* ------------------------------------------------------------------------------
* coil.spice  Lumped spiral coil model, Q of 10
* ------------------------------------------------------------------------------
* The coils sit outside the drawn core. The series resistance gives Q = 10 at
* 5.5 GHz and is also present at DC, so it drops bias voltage too.

.subckt coil a b sub l=1n
.param rs = {2*3.14159265*5.5e9*l/10}
.param cend = {12.5e-15*l/1e-9}

* winding
lw a mid {l}
rw mid b {rs}

* shunt capacitance to substrate
ca a sub {cend}
cb b sub {cend}
.ends coil
