* A coupling capacitor between the two nets of a pair
.subckt coupling A B C VSS
C1 A B 3f
C2 A VSS 2f
C3 B VSS 1f
C4 B C 0.5f
.ends coupling
