* series reader case: the chain stops short of its end

.subckt chain A B SUB
XR1 A N1 SUB rppd w=1u l=2u b=0
XR2 N2 B SUB rppd w=1u l=2u b=0
.ends
