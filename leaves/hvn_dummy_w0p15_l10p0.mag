magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797984000
<< hvndiff >>
rect 0 -30 64 30
rect 64 -15 78 15
rect 2078 -15 2092 15
rect 2092 -30 2156 30
<< hvnmos >>
rect 78 -15 2078 15
<< poly >>
rect 78 -51 2078 -15
rect 78 15 2078 106
<< metal1 >>
rect 0 -26 60 102
rect 0 50 1104 102
rect 2096 -26 2156 26
<< hvndiffc >>
rect 18 -16 50 16
rect 2106 -16 2138 16
<< polycont >>
rect 1062 60 1094 92
<< end >>
