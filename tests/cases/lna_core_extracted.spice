* lna_core_extracted.spice  Extracted core in Magic's flat form, trimmed
.subckt lna_core rf1 e1 c1 c2 rfout vcc vss iref pd
X0 c1 b1 e1 vss npn13G2 Nx=8
X1 c1 b1 e1 vss npn13G2 Nx=8
X2 c1 b1 e1 vss npn13G2 Nx=8
X3 c2 b2 xs2_e2 vss npn13G2 Nx=10
X4 xs2_e2 vss vss rppd w=15.385u l=0.5u b=0
X5 c2 xs2_fb vss rppd w=2u l=0.962u b=0
X6 xs2_fb b2 cap_cmim w=36.5u l=36.5u
X7 xbias_n2 xbias_bq2 xbias_eq2 vss npn13G2 Nx=1
C0 xs2_e2 vss 1.2f
C1 b2 vss 4.75f
C2 c2 b2 0.35f
C3 xs2_fb c2 2.1f
C4 rf1 vss 7.9f
C5 xbias_n2 vcc 0.6f
C6 iref pd 0.08f
C7 c1 rfout 1.5e-16
C8 net_196_15_n31 vss 2.3f
C9 xs2_e2 net_196_15_n31 0.4f
Rfloat0 net_196_15_n31 0 1e15
.ends
