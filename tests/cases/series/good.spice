* series reader case: five segments out of order, taps after the first and third

.subckt chain A T1 T3 B SUB
XR1 A T1 SUB rppd w=1u l=2u b=0
XR3 T3 N3 SUB rppd w=1u l=2u b=0
XR2 N2 T1 SUB rppd w=1u l=2u b=0
XR4 N3 B SUB rppd
+ w=1u l=2u b=0
XR5 N2 T3 SUB rppd w=1u l=2u b=0
XM1 A B SUB SUB sg13_hv_nmos w=1u l=1u
.ends
