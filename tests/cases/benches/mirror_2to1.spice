* kt_test_2to1: 2:1 pmos mirror for the mirror bench's second opinion,
* four fingers of 0.5 x 1 um into d0 and eight out of d1, as kt_mirror_p
* draws them

.subckt kt_test_2to1 g s d0 d1 vdd

* input, four fingers
XD0 d0 g s vdd sg13_hv_pmos w=0.5u l=1u ng=1
XD1 d0 g s vdd sg13_hv_pmos w=0.5u l=1u ng=1
XD2 d0 g s vdd sg13_hv_pmos w=0.5u l=1u ng=1
XD3 d0 g s vdd sg13_hv_pmos w=0.5u l=1u ng=1

* output, eight fingers
XD4 d1 g s vdd sg13_hv_pmos w=0.5u l=1u ng=1
XD5 d1 g s vdd sg13_hv_pmos w=0.5u l=1u ng=1
XD6 d1 g s vdd sg13_hv_pmos w=0.5u l=1u ng=1
XD7 d1 g s vdd sg13_hv_pmos w=0.5u l=1u ng=1
XD8 d1 g s vdd sg13_hv_pmos w=0.5u l=1u ng=1
XD9 d1 g s vdd sg13_hv_pmos w=0.5u l=1u ng=1
XD10 d1 g s vdd sg13_hv_pmos w=0.5u l=1u ng=1
XD11 d1 g s vdd sg13_hv_pmos w=0.5u l=1u ng=1

* end dummies
XE0 s vdd vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1
XE1 s vdd vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1

.ends kt_test_2to1
