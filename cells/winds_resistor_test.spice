* winds_resistor_test schematic

* The bias trim resistor of the hand sizing: 23 equal rppd segments of one
* RLSB in series, with taps after segments 8, 9, 11 and 15. R0 lies between
* RA and T8 (8 RLSB), and the binary trim steps of 1, 2, 4 and 8 RLSB follow
* up to RB.
* Each segment is 2 um wide and 7.04 um long.
* The substrate pin of every segment is on VSS.
.subckt winds_resistor_test RA T8 T9 T11 T15 RB VSS
XR1 RA N1 VSS rppd w=2u l=7.04u b=0
XR2 N1 N2 VSS rppd w=2u l=7.04u b=0
XR3 N2 N3 VSS rppd w=2u l=7.04u b=0
XR4 N3 N4 VSS rppd w=2u l=7.04u b=0
XR5 N4 N5 VSS rppd w=2u l=7.04u b=0
XR6 N5 N6 VSS rppd w=2u l=7.04u b=0
XR7 N6 N7 VSS rppd w=2u l=7.04u b=0
XR8 N7 T8 VSS rppd w=2u l=7.04u b=0
XR9 T8 T9 VSS rppd w=2u l=7.04u b=0
XR10 T9 N10 VSS rppd w=2u l=7.04u b=0
XR11 N10 T11 VSS rppd w=2u l=7.04u b=0
XR12 T11 N12 VSS rppd w=2u l=7.04u b=0
XR13 N12 N13 VSS rppd w=2u l=7.04u b=0
XR14 N13 N14 VSS rppd w=2u l=7.04u b=0
XR15 N14 T15 VSS rppd w=2u l=7.04u b=0
XR16 T15 N16 VSS rppd w=2u l=7.04u b=0
XR17 N16 N17 VSS rppd w=2u l=7.04u b=0
XR18 N17 N18 VSS rppd w=2u l=7.04u b=0
XR19 N18 N19 VSS rppd w=2u l=7.04u b=0
XR20 N19 N20 VSS rppd w=2u l=7.04u b=0
XR21 N20 N21 VSS rppd w=2u l=7.04u b=0
XR22 N21 N22 VSS rppd w=2u l=7.04u b=0
XR23 N22 RB VSS rppd w=2u l=7.04u b=0
.ends
