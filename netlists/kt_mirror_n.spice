* kt_mirror_n: 2:1:2:4 NMOS tail mirror, two fingers per unit

.subckt kt_mirror_n g s d0 d1 d2 d3 vss

* output 0, two units
XD0 d0 g s vss sg13_hv_nmos w=0.5u l=1u ng=1
XD1 d0 g s vss sg13_hv_nmos w=0.5u l=1u ng=1
XD2 d0 g s vss sg13_hv_nmos w=0.5u l=1u ng=1
XD3 d0 g s vss sg13_hv_nmos w=0.5u l=1u ng=1

* output 1, one unit
XD4 d1 g s vss sg13_hv_nmos w=0.5u l=1u ng=1
XD5 d1 g s vss sg13_hv_nmos w=0.5u l=1u ng=1

* output 2, two units
XD6 d2 g s vss sg13_hv_nmos w=0.5u l=1u ng=1
XD7 d2 g s vss sg13_hv_nmos w=0.5u l=1u ng=1
XD8 d2 g s vss sg13_hv_nmos w=0.5u l=1u ng=1
XD9 d2 g s vss sg13_hv_nmos w=0.5u l=1u ng=1

* output 3, four units
XD10 d3 g s vss sg13_hv_nmos w=0.5u l=1u ng=1
XD11 d3 g s vss sg13_hv_nmos w=0.5u l=1u ng=1
XD12 d3 g s vss sg13_hv_nmos w=0.5u l=1u ng=1
XD13 d3 g s vss sg13_hv_nmos w=0.5u l=1u ng=1
XD14 d3 g s vss sg13_hv_nmos w=0.5u l=1u ng=1
XD15 d3 g s vss sg13_hv_nmos w=0.5u l=1u ng=1
XD16 d3 g s vss sg13_hv_nmos w=0.5u l=1u ng=1
XD17 d3 g s vss sg13_hv_nmos w=0.5u l=1u ng=1

* end dummies: inner diffusion on the source, gate and outer side on vss
XE0 s vss vss vss sg13_hv_nmos w=0.5u l=1u ng=1
XE1 s vss vss vss sg13_hv_nmos w=0.5u l=1u ng=1

.ends kt_mirror_n
