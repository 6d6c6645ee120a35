* series reader case: a segment on another substrate net

.subckt chain A B SUB
XR1 A N1 SUB rppd w=1u l=2u b=0
XR2 N1 B VSS rppd w=1u l=2u b=0
.ends
