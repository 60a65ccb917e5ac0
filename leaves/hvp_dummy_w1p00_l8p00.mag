magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797984000
<< nwell >>
rect 0 -224 1744 224
<< hvpdiff >>
rect 0 -100 72 100
rect 1672 -100 1744 100
<< hvpmos >>
rect 72 -100 1672 100
<< poly >>
rect 72 -136 1672 -100
rect 72 100 1672 176
<< metal1 >>
rect 0 -60 60 172
rect 0 120 898 172
rect 1684 -60 1744 60
<< hvpdiffc >>
rect 18 -50 50 -18
rect 18 18 50 50
rect 1694 -50 1726 -18
rect 1694 18 1726 50
<< polycont >>
rect 856 130 888 162
<< end >>
