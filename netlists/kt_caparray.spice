* kt_caparray: C1, C2 and the vcm decoupling of bpf_biquad in one common-centroid array
* cap_cmim units of 10 x 10 um, top plate first; bottom plates split between vdd and vss in the ratio of vcm

.subckt kt_caparray bp lp vcm vdd vss

* C1 on bp, 4 units to vdd
XC1_0 bp vdd cap_cmim w=10u l=10u
XC1_1 bp vdd cap_cmim w=10u l=10u
XC1_2 bp vdd cap_cmim w=10u l=10u
XC1_3 bp vdd cap_cmim w=10u l=10u

* C1 on bp, 4 units to vss
XC1_4 bp vss cap_cmim w=10u l=10u
XC1_5 bp vss cap_cmim w=10u l=10u
XC1_6 bp vss cap_cmim w=10u l=10u
XC1_7 bp vss cap_cmim w=10u l=10u

* C2 on lp, 14 units to vdd
XC2_0 lp vdd cap_cmim w=10u l=10u
XC2_1 lp vdd cap_cmim w=10u l=10u
XC2_2 lp vdd cap_cmim w=10u l=10u
XC2_3 lp vdd cap_cmim w=10u l=10u
XC2_4 lp vdd cap_cmim w=10u l=10u
XC2_5 lp vdd cap_cmim w=10u l=10u
XC2_6 lp vdd cap_cmim w=10u l=10u
XC2_7 lp vdd cap_cmim w=10u l=10u
XC2_8 lp vdd cap_cmim w=10u l=10u
XC2_9 lp vdd cap_cmim w=10u l=10u
XC2_10 lp vdd cap_cmim w=10u l=10u
XC2_11 lp vdd cap_cmim w=10u l=10u
XC2_12 lp vdd cap_cmim w=10u l=10u
XC2_13 lp vdd cap_cmim w=10u l=10u

* C2 on lp, 10 units to vss
XC2_14 lp vss cap_cmim w=10u l=10u
XC2_15 lp vss cap_cmim w=10u l=10u
XC2_16 lp vss cap_cmim w=10u l=10u
XC2_17 lp vss cap_cmim w=10u l=10u
XC2_18 lp vss cap_cmim w=10u l=10u
XC2_19 lp vss cap_cmim w=10u l=10u
XC2_20 lp vss cap_cmim w=10u l=10u
XC2_21 lp vss cap_cmim w=10u l=10u
XC2_22 lp vss cap_cmim w=10u l=10u
XC2_23 lp vss cap_cmim w=10u l=10u

* the ring on vcm, 19 units to vdd
XCD_0 vcm vdd cap_cmim w=10u l=10u
XCD_1 vcm vdd cap_cmim w=10u l=10u
XCD_2 vcm vdd cap_cmim w=10u l=10u
XCD_3 vcm vdd cap_cmim w=10u l=10u
XCD_4 vcm vdd cap_cmim w=10u l=10u
XCD_5 vcm vdd cap_cmim w=10u l=10u
XCD_6 vcm vdd cap_cmim w=10u l=10u
XCD_7 vcm vdd cap_cmim w=10u l=10u
XCD_8 vcm vdd cap_cmim w=10u l=10u
XCD_9 vcm vdd cap_cmim w=10u l=10u
XCD_10 vcm vdd cap_cmim w=10u l=10u
XCD_11 vcm vdd cap_cmim w=10u l=10u
XCD_12 vcm vdd cap_cmim w=10u l=10u
XCD_13 vcm vdd cap_cmim w=10u l=10u
XCD_14 vcm vdd cap_cmim w=10u l=10u
XCD_15 vcm vdd cap_cmim w=10u l=10u
XCD_16 vcm vdd cap_cmim w=10u l=10u
XCD_17 vcm vdd cap_cmim w=10u l=10u
XCD_18 vcm vdd cap_cmim w=10u l=10u

* the ring on vcm, 13 units to vss
XCD_19 vcm vss cap_cmim w=10u l=10u
XCD_20 vcm vss cap_cmim w=10u l=10u
XCD_21 vcm vss cap_cmim w=10u l=10u
XCD_22 vcm vss cap_cmim w=10u l=10u
XCD_23 vcm vss cap_cmim w=10u l=10u
XCD_24 vcm vss cap_cmim w=10u l=10u
XCD_25 vcm vss cap_cmim w=10u l=10u
XCD_26 vcm vss cap_cmim w=10u l=10u
XCD_27 vcm vss cap_cmim w=10u l=10u
XCD_28 vcm vss cap_cmim w=10u l=10u
XCD_29 vcm vss cap_cmim w=10u l=10u
XCD_30 vcm vss cap_cmim w=10u l=10u
XCD_31 vcm vss cap_cmim w=10u l=10u

* centre dummy, its top plate on a net of its own
XCX dmy vss cap_cmim w=10u l=10u

.ends kt_caparray
