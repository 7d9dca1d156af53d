* lna_core_no_caps.spice  Extracted core with no wiring capacitance
.subckt lna_core rf1 e1 c1 c2 rfout vcc vss iref pd
X0 c1 b1 e1 vss npn13G2 Nx=8
X1 c1 b1 e1 vss npn13G2 Nx=8
X2 c1 b1 e1 vss npn13G2 Nx=8
X3 c2 b2 xs2_e2 vss npn13G2 Nx=10
X4 xs2_e2 vss vss rppd w=15.385u l=0.5u b=0
X5 c2 xs2_fb vss rppd w=2u l=0.962u b=0
X6 xs2_fb b2 cap_cmim w=36.5u l=36.5u
X7 xbias_n2 xbias_bq2 xbias_eq2 vss npn13G2 Nx=1
.ends
