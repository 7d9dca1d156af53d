* ------------------------------------------------------------------------------
* lna_decap.spice  On-chip supply decoupling
* ------------------------------------------------------------------------------

.subckt lna_decap vcc gnd

* direct
* 20 pF, four squares under the MIM area rule, the RF ground of L1 and LC
xcd1  vcc gnd cap_cmim w=57.5e-6 l=57.5e-6
xcd2  vcc gnd cap_cmim w=57.5e-6 l=57.5e-6
xcd3  vcc gnd cap_cmim w=57.5e-6 l=57.5e-6
xcd4  vcc gnd cap_cmim w=57.5e-6 l=57.5e-6

* damped
* 20 pF through about 4 ohm in all, each square behind its own rppd. The
* resistance damps the bond wire against the direct 20 pF (about 0.8 GHz
* with 1 nH), where the tank's impedance is near 7 ohm.
xrd1  vcc nd1 gnd rppd w=20e-6 l=1e-6
xrd2  vcc nd2 gnd rppd w=20e-6 l=1e-6
xrd3  vcc nd3 gnd rppd w=20e-6 l=1e-6
xrd4  vcc nd4 gnd rppd w=20e-6 l=1e-6
xcd5  nd1 gnd cap_cmim w=57.5e-6 l=57.5e-6
xcd6  nd2 gnd cap_cmim w=57.5e-6 l=57.5e-6
xcd7  nd3 gnd cap_cmim w=57.5e-6 l=57.5e-6
xcd8  nd4 gnd cap_cmim w=57.5e-6 l=57.5e-6
.ends lna_decap
