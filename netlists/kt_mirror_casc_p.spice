* kt_mirror_casc_p: the OTA unit's pmos load mirror, dp to out, 6 fingers
* of 0.5 x 0.7 um per device, in rows A A s B B B B x x x x A A A A s B B
.subckt kt_mirror_casc_p dp out dp1 op1 vbcp vdd

* mirror row: dp to dp1 and out's op1
XM0 dp1 dp vdd vdd sg13_hv_pmos w=0.5u l=0.7u ng=1
XM1 dp1 dp vdd vdd sg13_hv_pmos w=0.5u l=0.7u ng=1
XM2 dp1 dp vdd vdd sg13_hv_pmos w=0.5u l=0.7u ng=1
XM3 dp1 dp vdd vdd sg13_hv_pmos w=0.5u l=0.7u ng=1
XM4 dp1 dp vdd vdd sg13_hv_pmos w=0.5u l=0.7u ng=1
XM5 dp1 dp vdd vdd sg13_hv_pmos w=0.5u l=0.7u ng=1
XM6 op1 dp vdd vdd sg13_hv_pmos w=0.5u l=0.7u ng=1
XM7 op1 dp vdd vdd sg13_hv_pmos w=0.5u l=0.7u ng=1
XM8 op1 dp vdd vdd sg13_hv_pmos w=0.5u l=0.7u ng=1
XM9 op1 dp vdd vdd sg13_hv_pmos w=0.5u l=0.7u ng=1
XM10 op1 dp vdd vdd sg13_hv_pmos w=0.5u l=0.7u ng=1
XM11 op1 dp vdd vdd sg13_hv_pmos w=0.5u l=0.7u ng=1

* mirror row dummies: two ends, two separators, four in the gap, all on vdd
XZ0 vdd vdd vdd vdd sg13_hv_pmos w=0.5u l=0.7u ng=1
XZ1 vdd vdd vdd vdd sg13_hv_pmos w=0.5u l=0.7u ng=1
XZ2 vdd vdd vdd vdd sg13_hv_pmos w=0.5u l=0.7u ng=1
XZ3 vdd vdd vdd vdd sg13_hv_pmos w=0.5u l=0.7u ng=1
XZ4 vdd vdd vdd vdd sg13_hv_pmos w=0.5u l=0.7u ng=1
XZ5 vdd vdd vdd vdd sg13_hv_pmos w=0.5u l=0.7u ng=1
XZ6 vdd vdd vdd vdd sg13_hv_pmos w=0.5u l=0.7u ng=1
XZ7 vdd vdd vdd vdd sg13_hv_pmos w=0.5u l=0.7u ng=1

* cascode row: dp1 to dp and op1 to out
XC0 dp vbcp dp1 vdd sg13_hv_pmos w=0.5u l=0.7u ng=1
XC1 dp vbcp dp1 vdd sg13_hv_pmos w=0.5u l=0.7u ng=1
XC2 dp vbcp dp1 vdd sg13_hv_pmos w=0.5u l=0.7u ng=1
XC3 dp vbcp dp1 vdd sg13_hv_pmos w=0.5u l=0.7u ng=1
XC4 dp vbcp dp1 vdd sg13_hv_pmos w=0.5u l=0.7u ng=1
XC5 dp vbcp dp1 vdd sg13_hv_pmos w=0.5u l=0.7u ng=1
XC6 out vbcp op1 vdd sg13_hv_pmos w=0.5u l=0.7u ng=1
XC7 out vbcp op1 vdd sg13_hv_pmos w=0.5u l=0.7u ng=1
XC8 out vbcp op1 vdd sg13_hv_pmos w=0.5u l=0.7u ng=1
XC9 out vbcp op1 vdd sg13_hv_pmos w=0.5u l=0.7u ng=1
XC10 out vbcp op1 vdd sg13_hv_pmos w=0.5u l=0.7u ng=1
XC11 out vbcp op1 vdd sg13_hv_pmos w=0.5u l=0.7u ng=1

* cascode row dummies, gates on vdd: the ends on dp1 and op1, two
* separators between dp1 and op1, and the gap from op1 to dp1
XE0 dp1 vdd vdd vdd sg13_hv_pmos w=0.5u l=0.7u ng=1
XE1 op1 vdd vdd vdd sg13_hv_pmos w=0.5u l=0.7u ng=1
XE2 dp1 vdd op1 vdd sg13_hv_pmos w=0.5u l=0.7u ng=1
XE3 dp1 vdd op1 vdd sg13_hv_pmos w=0.5u l=0.7u ng=1
XE4 op1 vdd vdd vdd sg13_hv_pmos w=0.5u l=0.7u ng=1
XE5 vdd vdd vdd vdd sg13_hv_pmos w=0.5u l=0.7u ng=1
XE6 vdd vdd vdd vdd sg13_hv_pmos w=0.5u l=0.7u ng=1
XE7 vdd vdd dp1 vdd sg13_hv_pmos w=0.5u l=0.7u ng=1

.ends kt_mirror_casc_p
