* kt_mirror_p: 1:1 PMOS load mirror, four fingers per side

.subckt kt_mirror_p g s d0 d1 vdd

* output 0
XD0 d0 g s vdd sg13_hv_pmos w=0.5u l=1u ng=1
XD1 d0 g s vdd sg13_hv_pmos w=0.5u l=1u ng=1
XD2 d0 g s vdd sg13_hv_pmos w=0.5u l=1u ng=1
XD3 d0 g s vdd sg13_hv_pmos w=0.5u l=1u ng=1

* output 1
XD4 d1 g s vdd sg13_hv_pmos w=0.5u l=1u ng=1
XD5 d1 g s vdd sg13_hv_pmos w=0.5u l=1u ng=1
XD6 d1 g s vdd sg13_hv_pmos w=0.5u l=1u ng=1
XD7 d1 g s vdd sg13_hv_pmos w=0.5u l=1u ng=1

* end dummies: inner diffusion on the source, gate and outer side on vdd
XE0 s vdd vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1
XE1 s vdd vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1

.ends kt_mirror_p
