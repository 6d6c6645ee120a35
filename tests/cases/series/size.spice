* series reader case: one segment longer than the others

.subckt chain A B SUB
XR1 A N1 SUB rppd w=1u l=2u b=0
XR2 N1 B SUB rppd w=1u l=2.1u b=0
.ends
