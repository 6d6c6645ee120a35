* A capacitor with a negative value
.subckt negative A B VSS
C1 A VSS 2f
C2 B VSS -4f
.ends negative
