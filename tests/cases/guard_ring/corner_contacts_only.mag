magic
tech ihp-sg13g2
magscale 1 2
timestamp 1700000000
<< hvnmos >>
rect 100 100 190 500
<< hvndiff >>
rect 40 100 100 500
rect 190 100 250 500
<< hvpsubdiff >>
rect -200 786 450 800
rect -200 744 -186 786
rect -130 744 394 786
rect 436 730 450 786
rect -200 730 394 744
rect -200 -130 -130 730
rect 380 -130 450 730
rect -200 -186 -186 -130
rect -144 -144 450 -130
rect -144 -186 380 -144
rect 436 -186 450 -144
rect -200 -200 450 -186
<< hvpsubdiffcont >>
rect -186 744 -130 786
rect 394 730 436 786
rect -186 -186 -144 -130
rect 380 -186 436 -144
<< poly >>
rect 100 500 190 536
rect 100 64 190 100
<< metal1 >>
rect -200 786 450 800
rect -200 744 -186 786
rect -130 744 394 786
rect 436 730 450 786
rect -200 730 394 744
rect -200 -130 -130 730
rect 380 -130 450 730
rect -200 -186 -186 -130
rect -144 -144 450 -130
rect -144 -186 380 -144
rect 436 -186 450 -144
rect -200 -200 450 -186
<< labels >>
rlabel metal1 -200 -200 450 -130 0 VSS
port 1 nsew
<< end >>
