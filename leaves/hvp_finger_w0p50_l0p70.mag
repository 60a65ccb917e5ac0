magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797984000
<< nwell >>
rect 0 -174 284 174
<< hvpdiff >>
rect 0 -50 72 50
rect 212 -50 284 50
<< hvpmos >>
rect 72 -50 212 50
<< poly >>
rect 72 -86 212 -50
rect 72 50 212 126
<< metal1 >>
rect 0 -26 60 26
rect 224 -26 284 26
rect 116 70 168 122
<< hvpdiffc >>
rect 18 -16 50 16
rect 234 -16 266 16
<< polycont >>
rect 126 80 158 112
<< end >>
