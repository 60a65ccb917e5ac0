* net_wiring case: a capacitor with no value
.subckt park bp lp vdd vss
C0 bp vss twof
.ends
