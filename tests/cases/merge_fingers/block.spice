* merge_fingers case: fingers of two subcircuits
.subckt one a b g vss
X0 a g b vss sg13_hv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.5u l=1u pre_layout=0
X1 b g a vss sg13_hv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=0.5u l=1u pre_layout=0
X2 a g b vss sg13_hv_nmos ad=0.1p pd=1u as=0.2p
+ ps=2u w=0.5u l=1u pre_layout=0
X3 a g b vss sg13_hv_nmos ad=0.3p pd=3u as=0.2p ps=2u w=0.5u l=1u pre_layout=0
X4 a g b vss sg13_hv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.5u l=2u pre_layout=0
C0 a vss 1f
.ends one
.subckt two a b g vss
X0 a g b vss sg13_hv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.5u l=1u pre_layout=0
.ends two
