magic
tech ihp-sg13g2
magscale 1 2
timestamp 1700000000
<< hvpsubdiff >>
rect -200 730 450 800
rect -200 -130 -130 730
rect 380 -130 450 730
rect -200 -144 450 -130
rect -200 -186 0 -144
rect 250 -186 450 -144
rect -200 -200 450 -186
<< hvpsubdiffcont >>
rect 0 -186 250 -144
<< metal1 >>
rect -200 730 450 800
rect -200 -130 -130 730
rect 380 -130 450 730
rect -200 -144 450 -130
rect -200 -186 0 -144
rect 250 -186 450 -144
rect -200 -200 450 -186
<< labels >>
rlabel metal1 -200 -200 450 -130 0 VSS
port 1 nsew
<< end >>
