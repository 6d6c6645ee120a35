* winds_resistor_short_test schematic

* The short-segment resistor of the value probe: 12 equal rppd segments of
* 5.965 um by 0.93 um in series, with taps after segments 1, 4, 5 and 7. A
* segment's body holds about 51 ohm, and its strap adds 4.7% to it, against
* 0.56% in winds_resistor_test. The substrate pin of every segment is on VSS.
.subckt winds_resistor_short_test RA T1 T4 T5 T7 RB VSS
XR1 RA T1 VSS rppd w=5.965u l=0.93u b=0
XR2 T1 N2 VSS rppd w=5.965u l=0.93u b=0
XR3 N2 N3 VSS rppd w=5.965u l=0.93u b=0
XR4 N3 T4 VSS rppd w=5.965u l=0.93u b=0
XR5 T4 T5 VSS rppd w=5.965u l=0.93u b=0
XR6 T5 N6 VSS rppd w=5.965u l=0.93u b=0
XR7 N6 T7 VSS rppd w=5.965u l=0.93u b=0
XR8 T7 N8 VSS rppd w=5.965u l=0.93u b=0
XR9 N8 N9 VSS rppd w=5.965u l=0.93u b=0
XR10 N9 N10 VSS rppd w=5.965u l=0.93u b=0
XR11 N10 N11 VSS rppd w=5.965u l=0.93u b=0
XR12 N11 RB VSS rppd w=5.965u l=0.93u b=0
.ends
