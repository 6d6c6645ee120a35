magic
tech ihp-sg13g2
magscale 1 2
timestamp 1700000000
<< hvnmos >>
rect 40 100 100 500
rect 160 100 220 500
<< hvndiff >>
rect -20 100 40 500
rect 100 100 160 500
rect 220 100 280 500
<< hvpsubdiff >>
rect -200 730 450 800
rect -200 -130 -130 730
rect 380 -130 450 730
rect -200 -200 450 -130
<< poly >>
rect 40 500 100 536
rect 160 500 220 536
rect 40 64 100 100
rect 160 64 220 100
<< metal1 >>
rect -200 730 450 800
rect -200 -130 -130 730
rect 380 -130 450 730
rect -200 -200 450 -130
<< labels >>
rlabel metal1 -200 -200 450 -130 0 VSS
port 1 nsew
<< end >>
