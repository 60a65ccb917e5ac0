* kt_leaf_bcn: nmos cascode-bias diode finger 0.5 x 8 um, two fingers and end dummies

.subckt kt_leaf_bcn g s d0 vss

* two fingers on one drain
XD0 d0 g s vss sg13_hv_nmos w=0.5u l=8u ng=1
XD1 d0 g s vss sg13_hv_nmos w=0.5u l=8u ng=1

* end dummies: inner diffusion on the source, gate and outer side on vss
XE0 s vss vss vss sg13_hv_nmos w=0.5u l=8u ng=1
XE1 s vss vss vss sg13_hv_nmos w=0.5u l=8u ng=1

.ends kt_leaf_bcn
