* ------------------------------------------------------------------------------
* lna_decap.spice  On-chip supply decoupling
* ------------------------------------------------------------------------------

.subckt lna_decap vcc vss

* direct
* 20 pF, four squares under the MIM area rule, the RF ground of L1 and LC
xcd1  vcc vss cap_cmim w=57.5e-6 l=57.5e-6
xcd2  vcc vss cap_cmim w=57.5e-6 l=57.5e-6
xcd3  vcc vss cap_cmim w=57.5e-6 l=57.5e-6
xcd4  vcc vss cap_cmim w=57.5e-6 l=57.5e-6

* damped
* 20 pF behind four 41 ohm rppd in parallel, about 10 ohm. That is near
* sqrt(L/C) for the 1 nH bond wire against the direct 20 pF, so the
* anti-resonance near 0.9 GHz peaks at 16.5 ohm (24 ohm with 20 um wide
* rppd). With 2 nH it peaks at 25 ohm near 0.6 GHz. The squares share one
* top plate net, so the extraction can give it the schematic's name.
xrd1  vcc nd vss rppd w=8e-6 l=1e-6
xrd2  vcc nd vss rppd w=8e-6 l=1e-6
xrd3  vcc nd vss rppd w=8e-6 l=1e-6
xrd4  vcc nd vss rppd w=8e-6 l=1e-6
xcd5  nd  vss cap_cmim w=57.5e-6 l=57.5e-6
xcd6  nd  vss cap_cmim w=57.5e-6 l=57.5e-6
xcd7  nd  vss cap_cmim w=57.5e-6 l=57.5e-6
xcd8  nd  vss cap_cmim w=57.5e-6 l=57.5e-6
.ends lna_decap
