magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797984000
<< nwell >>
rect 0 0 200 200
<< hvntap >>
rect 0 0 200 200
<< metal1 >>
rect 0 0 200 200
<< hvntapc >>
rect 84 84 116 116
<< end >>
