* kt_leaf_pair: pair finger 0.15 x 5 um, one ABBA quad and end dummies

.subckt kt_leaf_pair ga gb da db s0 vss

* one unit pair
XA0  da ga s0 vss sg13_hv_nmos w=0.15u l=5u ng=1
XA1  da ga s0 vss sg13_hv_nmos w=0.15u l=5u ng=1
XB0  db gb s0 vss sg13_hv_nmos w=0.15u l=5u ng=1
XB1  db gb s0 vss sg13_hv_nmos w=0.15u l=5u ng=1

* end dummies: inner diffusion on the A drain, gate and outer side on vss
XE0  da vss vss vss sg13_hv_nmos w=0.15u l=5u ng=1
XE1  da vss vss vss sg13_hv_nmos w=0.15u l=5u ng=1

.ends kt_leaf_pair
