* ota_unit wiring, a few rc pieces on the mirror nodes

.subckt ota_unit inp inn out vbn vbcp vbcn pd_on en0 en1 en2 vdd vss
XPD dp1 dp vdd vdd sg13_hv_pmos w=3u l=0.7u ng=6
XPE dm1 dm vdd vdd sg13_hv_pmos w=3u l=0.7u ng=6
XND x1 x vss vss sg13_hv_nmos w=2u l=1.5u ng=4
R0 dp dp__1 12.5
R1 dp__1 dp__2 8.1
R2 dm dm__7 20.0
R3 x x__2 9.6
C0 dp vss 1.5f
C1 dp__1 vdd 2.25f
C2 dp__2 dm 0.4f
C3 dm vss 3e-15
C4 dm__7 x 0.6fF
C5 x vss 1.1f
C6 x__2 vdd 0.002p
C7 dp__1 dp__2 0.3f
C8 dpx vss 9f
C9 xm1 vss 0.7f
C10 out vss
+ 5f
.ends ota_unit
