* net_wiring case: the park cell, 2 fF on bp and 1 fF on lp
.subckt park bp lp vdd vss
C0 bp vss 2f
C1 lp vss 1f
.ends
