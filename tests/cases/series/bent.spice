* series reader case: a segment without b=0

.subckt chain A B SUB
XR1 A N1 SUB rppd w=1u l=2u b=0
XR2 N1 B SUB rppd w=1u l=2u
.ends
