magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797984000
<< metal5 >>
rect 60 380 2300 2620
<< mimcap >>
rect 180 500 2180 2500
<< metal6 >>
rect 840 780 1520 1840
<< metal7 >>
rect 980 0 1380 1160
<< mimcc >>
rect 840 1160 1520 1840
<< via6 >>
rect 990 780 1370 1160
<< end >>
