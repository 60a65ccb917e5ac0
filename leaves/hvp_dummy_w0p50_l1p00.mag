magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797984000
<< nwell >>
rect 0 -174 344 174
<< hvpdiff >>
rect 0 -50 72 50
rect 272 -50 344 50
<< hvpmos >>
rect 72 -50 272 50
<< poly >>
rect 72 -86 272 -50
rect 72 50 272 126
<< metal1 >>
rect 0 -26 60 122
rect 0 70 198 122
rect 284 -26 344 26
<< hvpdiffc >>
rect 18 -16 50 16
rect 294 -16 326 16
<< polycont >>
rect 156 80 188 112
<< end >>
