magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797984000
<< poly >>
rect 0 0 400 86
rect 0 2066 400 2152
<< pres >>
rect 0 86 400 2066
<< metal1 >>
rect 4 0 396 60
rect 4 2092 396 2152
<< polycont >>
rect 14 14 46 46
rect 14 2106 46 2138
rect 82 14 114 46
rect 82 2106 114 2138
rect 150 14 182 46
rect 150 2106 182 2138
rect 218 14 250 46
rect 218 2106 250 2138
rect 286 14 318 46
rect 286 2106 318 2138
rect 354 14 386 46
rect 354 2106 386 2138
<< end >>
