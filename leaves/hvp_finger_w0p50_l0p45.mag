magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797984000
<< nwell >>
rect 0 -174 234 174
<< hvpdiff >>
rect 0 -50 72 50
rect 162 -50 234 50
<< hvpmos >>
rect 72 -50 162 50
<< poly >>
rect 72 -86 162 -50
rect 72 50 162 126
<< metal1 >>
rect 0 -26 60 26
rect 174 -26 234 26
rect 91 70 143 122
<< hvpdiffc >>
rect 18 -16 50 16
rect 184 -16 216 16
<< polycont >>
rect 101 80 133 112
<< end >>
