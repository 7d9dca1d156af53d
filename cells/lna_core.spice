* ------------------------------------------------------------------------------
* lna_core.spice  Drawn core: both stages and bias
* ------------------------------------------------------------------------------

.subckt lna_core rf1 e1 c1 c2 rfout vcc vss iref pd

xs1   rf1 b1 c1 e1 vss        lna_stage1
xs2   c1 b2 c2 rfout vss      lna_stage2
xbias vcc vss iref pd b1 b2   lna_bias
xdec  vcc vss                 lna_decap

.ends lna_core
