* merge_fingers case: a device that already carries m
.subckt one a b g vss
X0 a g b vss sg13_hv_nmos w=0.5u l=1u m=2
.ends one
