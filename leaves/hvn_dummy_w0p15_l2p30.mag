magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797984000
<< hvndiff >>
rect 0 -30 64 30
rect 64 -15 78 15
rect 538 -15 552 15
rect 552 -30 616 30
<< hvnmos >>
rect 78 -15 538 15
<< poly >>
rect 78 -51 538 -15
rect 78 15 538 106
<< metal1 >>
rect 0 -26 60 102
rect 0 50 334 102
rect 556 -26 616 26
<< hvndiffc >>
rect 18 -16 50 16
rect 566 -16 598 16
<< polycont >>
rect 292 60 324 92
<< end >>
