* series reader case: two segments leave one net

.subckt chain A B SUB
XR1 A N1 SUB rppd w=1u l=2u b=0
XR2 N1 B SUB rppd w=1u l=2u b=0
XR3 N1 B SUB rppd w=1u l=2u b=0
.ends
