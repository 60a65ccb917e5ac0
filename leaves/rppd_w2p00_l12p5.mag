magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797984000
<< poly >>
rect 0 0 400 86
rect 0 2586 400 2672
<< pres >>
rect 0 86 400 2586
<< metal1 >>
rect 4 0 396 60
rect 4 2612 396 2672
<< polycont >>
rect 14 14 46 46
rect 14 2626 46 2658
rect 82 14 114 46
rect 82 2626 114 2658
rect 150 14 182 46
rect 150 2626 182 2658
rect 218 14 250 46
rect 218 2626 250 2658
rect 286 14 318 46
rect 286 2626 318 2658
rect 354 14 386 46
rect 354 2626 386 2658
<< end >>
