* ------------------------------------------------------------------------------
* lna_core.spice  Drawn core: both stages and bias
* ------------------------------------------------------------------------------

.subckt lna_core rf1 e1 c1 c2 rfout vcc gnd iref pd

xs1   rf1 b1 c1 e1 gnd        lna_stage1
xs2   c1 b2 c2 rfout gnd      lna_stage2
xbias vcc gnd iref pd b1 b2   lna_bias

* estimated wire loads, dropped once the core is extracted
cw_rf1   rf1   gnd 8f
cw_b1    b1    gnd 5f
cw_e1    e1    gnd 6f
cw_c1    c1    gnd 8f
cw_b2    b2    gnd 5f
cw_c2    c2    gnd 8f
cw_rfout rfout gnd 8f
.ends lna_core
