magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797984000
<< nwell >>
rect 0 -174 1344 174
<< hvpdiff >>
rect 0 -50 72 50
rect 1272 -50 1344 50
<< hvpmos >>
rect 72 -50 1272 50
<< poly >>
rect 72 -86 1272 -50
rect 72 50 1272 126
<< metal1 >>
rect 0 -26 60 26
rect 1284 -26 1344 26
rect 646 70 698 122
<< hvpdiffc >>
rect 18 -16 50 16
rect 1294 -16 1326 16
<< polycont >>
rect 656 80 688 112
<< end >>
