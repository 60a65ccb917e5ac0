magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797984000
<< poly >>
rect 0 0 400 86
rect 0 766 400 852
<< pres >>
rect 0 86 400 766
<< metal1 >>
rect 4 0 396 60
rect 4 792 396 852
<< polycont >>
rect 14 14 46 46
rect 14 806 46 838
rect 82 14 114 46
rect 82 806 114 838
rect 150 14 182 46
rect 150 806 182 838
rect 218 14 250 46
rect 218 806 250 838
rect 286 14 318 46
rect 286 806 318 838
rect 354 14 386 46
rect 354 806 386 838
<< end >>
