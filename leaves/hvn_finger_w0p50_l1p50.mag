magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797984000
<< hvndiff >>
rect 0 -50 72 50
rect 372 -50 444 50
<< hvnmos >>
rect 72 -50 372 50
<< poly >>
rect 72 -86 372 -50
rect 72 50 372 126
<< metal1 >>
rect 0 -26 60 26
rect 384 -26 444 26
rect 196 70 248 122
<< hvndiffc >>
rect 18 -16 50 16
rect 394 -16 426 16
<< polycont >>
rect 206 80 238 112
<< end >>
