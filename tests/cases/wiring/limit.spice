* Pairs at the matching limit and just past it
.subckt limit EDGE_A EDGE_B PAST_A PAST_B VSS
* 21 and 20 times 2^-50 F, so that the imbalance comes out at exactly 5%
C1 EDGE_A VSS 1.865174681370263e-14
C2 EDGE_B VSS 1.7763568394002505e-14
C3 PAST_A VSS 105.01f
C4 PAST_B VSS 100f
.ends limit
