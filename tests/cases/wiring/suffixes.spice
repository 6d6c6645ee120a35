* Capacitor values in each form the reader takes

.subckt suffixes FEMTO PICO EXPONENT UNIT UPPER NANO PLAIN MICRO MILLI KILO MEGA GIGA TERA SPLIT VSS
C1 FEMTO VSS 1.5f
C2 PICO VSS 2p
C3 EXPONENT VSS 3e-15
C4 UNIT VSS 4.0fF
c5 UPPER VSS 2.5P
C6 NANO VSS .5n
C7 PLAIN VSS 7
C8 MICRO VSS 3u
C9 MILLI VSS 4m
C10 KILO VSS 2k
C11 MEGA VSS 1Meg
C12 GIGA VSS 1.2E+1G
C13 TERA VSS 1t
* The value of this one is on a continuation line
C14 SPLIT VSS
+ 0.25e1fF
.ends suffixes
