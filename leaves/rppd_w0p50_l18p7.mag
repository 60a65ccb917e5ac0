magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797984000
<< poly >>
rect 0 0 100 86
rect 0 3826 100 3912
<< pres >>
rect 0 86 100 3826
<< metal1 >>
rect 20 0 80 60
rect 20 3852 80 3912
<< polycont >>
rect 34 14 66 46
rect 34 3866 66 3898
<< end >>
