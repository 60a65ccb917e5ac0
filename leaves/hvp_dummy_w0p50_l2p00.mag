magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797984000
<< nwell >>
rect 0 -174 544 174
<< hvpdiff >>
rect 0 -50 72 50
rect 472 -50 544 50
<< hvpmos >>
rect 72 -50 472 50
<< poly >>
rect 72 -86 472 -50
rect 72 50 472 126
<< metal1 >>
rect 0 -26 60 122
rect 0 70 298 122
rect 484 -26 544 26
<< hvpdiffc >>
rect 18 -16 50 16
rect 494 -16 526 16
<< polycont >>
rect 256 80 288 112
<< end >>
