* resistor value case: two segments leave one net

.subckt winds_resistor_test RA RB VSS
XR1 RA N1 VSS rppd w=2u l=7.04u b=0
XR2 N1 RB VSS rppd w=2u l=7.04u b=0
XR3 N1 RB VSS rppd w=2u l=7.04u b=0
.ends
