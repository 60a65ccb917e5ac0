* net_wiring case: the block, flat; 31 fF on bp, 12 fF on lp, a bp piece
.subckt bpf_biquad vdd vss bp
Rw0 bp bp__label0xn1 0.5
Cw0 bp vss 10f
Cw1 bp__label0xn1 vss 6f
Cw2 bp lp 2f
Cw3 bp__label0xn1 vcm 13f
Cw4 lp vss 10f
Cw5 bp bp__label0xn1 4f
.ends
