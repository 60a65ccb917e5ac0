magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797984000
<< nwell >>
rect 0 -174 1744 174
<< hvpdiff >>
rect 0 -50 72 50
rect 1672 -50 1744 50
<< hvpmos >>
rect 72 -50 1672 50
<< poly >>
rect 72 -86 1672 -50
rect 72 50 1672 126
<< metal1 >>
rect 0 -26 60 26
rect 1684 -26 1744 26
rect 846 70 898 122
<< hvpdiffc >>
rect 18 -16 50 16
rect 1694 -16 1726 16
<< polycont >>
rect 856 80 888 112
<< end >>
