magic
tech ihp-sg13g2
magscale 1 2
timestamp 1700000000
<< hvnmos >>
rect 100 100 190 500
rect 650 100 740 500
<< hvndiff >>
rect 40 100 100 500
rect 190 100 250 500
rect 590 100 650 500
rect 740 100 800 500
<< hvpsubdiff >>
rect -200 786 1030 800
rect -200 744 0 786
rect 150 744 580 786
rect 730 744 1030 786
rect -200 730 1030 744
rect -200 500 -130 730
rect 380 -130 450 730
rect 960 500 1030 730
rect -200 100 -186 500
rect -144 100 -130 500
rect 960 100 974 500
rect 1016 100 1030 500
rect -200 -130 -130 100
rect 960 -130 1030 100
rect -200 -144 1030 -130
rect -200 -186 0 -144
rect 250 -186 580 -144
rect 830 -186 1030 -144
rect -200 -200 1030 -186
<< hvpsubdiffcont >>
rect 0 744 150 786
rect 580 744 730 786
rect -186 100 -144 500
rect 974 100 1016 500
rect 0 -186 250 -144
rect 580 -186 830 -144
<< poly >>
rect 100 500 190 536
rect 650 500 740 536
rect 100 64 190 100
rect 650 64 740 100
<< metal1 >>
rect -200 786 1030 800
rect -200 744 0 786
rect 150 744 580 786
rect 730 744 1030 786
rect -200 730 1030 744
rect -200 500 -130 730
rect 380 -130 450 730
rect 960 500 1030 730
rect -200 100 -186 500
rect -144 100 -130 500
rect 960 100 974 500
rect 1016 100 1030 500
rect -200 -130 -130 100
rect 960 -130 1030 100
rect -200 -144 1030 -130
rect -200 -186 0 -144
rect 250 -186 580 -144
rect 830 -186 1030 -144
rect -200 -200 1030 -186
<< labels >>
rlabel metal1 -200 -200 1030 -130 0 VSS
port 1 nsew
<< end >>
