* kt_leaf_pswitch: pmos switch finger 0.5 x 0.45 um, two fingers and end dummies

.subckt kt_leaf_pswitch g s d0 vdd

* two fingers on one drain
XD0 d0 g s vdd sg13_hv_pmos w=0.5u l=0.45u ng=1
XD1 d0 g s vdd sg13_hv_pmos w=0.5u l=0.45u ng=1

* end dummies: inner diffusion on the source, gate and outer side on vdd
XE0 s vdd vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1
XE1 s vdd vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1

.ends kt_leaf_pswitch
