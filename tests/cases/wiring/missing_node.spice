* A capacitor with one node left out
.subckt missing_node A B VSS
C1 A VSS 2f

C2 B 4f
.ends missing_node
