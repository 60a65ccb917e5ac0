* kt_mirror_casc_n: the OTA unit's nmos load mirror, x to out, 4 fingers
* of 0.5 x 1.5 um per device, in rows B B s A A A A s B B
.subckt kt_mirror_casc_n x out x1 on1 vbcn vss

* mirror row: x to x1 and out's on1
XM0 x1 x vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1
XM1 x1 x vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1
XM2 x1 x vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1
XM3 x1 x vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1
XM4 on1 x vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1
XM5 on1 x vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1
XM6 on1 x vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1
XM7 on1 x vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1

* mirror row dummies: two ends and two separators, all on vss
XZ0 vss vss vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1
XZ1 vss vss vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1
XZ2 vss vss vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1
XZ3 vss vss vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1

* cascode row: x1 to x and on1 to out
XC0 x vbcn x1 vss sg13_hv_nmos w=0.5u l=1.5u ng=1
XC1 x vbcn x1 vss sg13_hv_nmos w=0.5u l=1.5u ng=1
XC2 x vbcn x1 vss sg13_hv_nmos w=0.5u l=1.5u ng=1
XC3 x vbcn x1 vss sg13_hv_nmos w=0.5u l=1.5u ng=1
XC4 out vbcn on1 vss sg13_hv_nmos w=0.5u l=1.5u ng=1
XC5 out vbcn on1 vss sg13_hv_nmos w=0.5u l=1.5u ng=1
XC6 out vbcn on1 vss sg13_hv_nmos w=0.5u l=1.5u ng=1
XC7 out vbcn on1 vss sg13_hv_nmos w=0.5u l=1.5u ng=1

* cascode row dummies, gates on vss: both ends on on1, two separators
* between on1 and x1
XE0 on1 vss vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1
XE1 on1 vss vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1
XE2 on1 vss x1 vss sg13_hv_nmos w=0.5u l=1.5u ng=1
XE3 x1 vss on1 vss sg13_hv_nmos w=0.5u l=1.5u ng=1

.ends kt_mirror_casc_n
