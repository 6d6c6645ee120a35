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
rect -200 744 0 786
rect 150 744 450 786
rect -200 730 450 744
rect -200 500 -130 730
rect 380 500 450 730
rect -200 100 -186 500
rect -144 100 -130 500
rect 380 100 394 500
rect 436 100 450 500
rect -200 -130 -130 100
rect 380 -130 450 100
rect -200 -144 450 -130
rect -200 -186 0 -144
rect 250 -186 450 -144
rect -200 -200 450 -186
<< hvpsubdiffcont >>
rect 0 744 150 786
rect -186 100 -144 500
rect 394 100 436 500
rect 0 -186 250 -144
<< poly >>
rect 100 500 190 536
rect 100 64 190 100
<< metal1 >>
rect -200 786 450 800
rect -200 744 0 786
rect 150 744 450 786
rect -200 730 450 744
rect -200 500 -130 730
rect 380 500 450 730
rect -200 100 -186 500
rect -144 100 -130 500
rect 380 100 394 500
rect 436 100 450 500
rect -200 -130 -130 100
rect 380 -130 450 100
rect -200 -144 450 -130
rect -200 -186 0 -144
rect 250 -186 450 -144
rect -200 -200 450 -186
use winds_row winds_row_0
timestamp 1700000000
transform 1 0 0 0 1 0
box 0 0 250 500
<< labels >>
rlabel metal1 -200 -200 450 -130 0 VSS
port 1 nsew
<< end >>
