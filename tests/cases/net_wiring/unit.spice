* net_wiring case: the unit, 3 fF on inp, 4 fF on inn, 5 fF on out, 1 fF from inn to out
.subckt ota_unit inp inn out vdd vss
C0 inp vss 3f
C1 inn vss 3f
C2 out vss 4f
C3 inn out 1f
.ends
