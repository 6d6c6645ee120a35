* A capacitor whose value is not a number
.subckt garbled_value A B VSS
C1 A VSS 2f
C2 B VSS 1.2.3f
.ends garbled_value
