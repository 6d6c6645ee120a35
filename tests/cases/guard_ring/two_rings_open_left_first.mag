magic
tech ihp-sg13g2
magscale 1 2
timestamp 1700000000
<< hvnmos >>
rect 100 100 190 500
rect 1100 100 1190 500
<< hvndiff >>
rect 40 100 100 500
rect 190 100 250 500
rect 1040 100 1100 500
rect 1190 100 1250 500
<< hvpsubdiff >>
rect -200 786 200 800
rect 201 730 450 800
rect -200 744 0 786
rect 150 744 200 786
rect -200 730 200 744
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
rect 800 786 1450 800
rect 800 744 1000 786
rect 1150 744 1450 786
rect 800 730 1450 744
rect 800 500 870 730
rect 1380 500 1450 730
rect 800 100 814 500
rect 856 100 870 500
rect 1380 100 1394 500
rect 1436 100 1450 500
rect 800 -130 870 100
rect 1380 -130 1450 100
rect 800 -144 1450 -130
rect 800 -186 1000 -144
rect 1250 -186 1450 -144
rect 800 -200 1450 -186
<< hvpsubdiffcont >>
rect 0 744 150 786
rect -186 100 -144 500
rect 394 100 436 500
rect 0 -186 250 -144
rect 1000 744 1150 786
rect 814 100 856 500
rect 1394 100 1436 500
rect 1000 -186 1250 -144
<< poly >>
rect 100 500 190 536
rect 100 64 190 100
rect 1100 500 1190 536
rect 1100 64 1190 100
<< metal1 >>
rect -200 786 200 800
rect 201 730 450 800
rect -200 744 0 786
rect 150 744 200 786
rect -200 730 200 744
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
rect 800 786 1450 800
rect 800 744 1000 786
rect 1150 744 1450 786
rect 800 730 1450 744
rect 800 500 870 730
rect 1380 500 1450 730
rect 800 100 814 500
rect 856 100 870 500
rect 1380 100 1394 500
rect 1436 100 1450 500
rect 800 -130 870 100
rect 1380 -130 1450 100
rect 800 -144 1450 -130
rect 800 -186 1000 -144
rect 1250 -186 1450 -144
rect 800 -200 1450 -186
<< labels >>
rlabel metal1 -200 -200 450 -186 0 VSS
port 1 nsew
<< end >>
