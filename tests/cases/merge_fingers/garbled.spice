* merge_fingers case: a parameter with no value
.subckt one a b g vss
X0 a g b vss sg13_hv_nmos w=0.5u l
.ends one
