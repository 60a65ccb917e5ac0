magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797984000
<< hvndiff >>
rect 0 -30 64 30
rect 64 -15 78 15
rect 1078 -15 1092 15
rect 1092 -30 1156 30
<< hvnmos >>
rect 78 -15 1078 15
<< poly >>
rect 78 -51 1078 -15
rect 78 15 1078 106
<< metal1 >>
rect 0 -26 60 26
rect 1096 -26 1156 26
rect 552 50 604 102
<< hvndiffc >>
rect 18 -16 50 16
rect 1106 -16 1138 16
<< polycont >>
rect 562 60 594 92
<< end >>
