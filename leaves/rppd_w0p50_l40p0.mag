magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797984000
<< poly >>
rect 0 0 100 86
rect 0 8086 100 8172
<< pres >>
rect 0 86 100 8086
<< metal1 >>
rect 20 0 80 60
rect 20 8112 80 8172
<< polycont >>
rect 34 14 66 46
rect 34 8126 66 8158
<< end >>
