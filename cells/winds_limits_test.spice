* winds_limits_test schematic

* The generators at their limits: L1 and L2 are pairs at the minimum finger
* width and length and the fewest fingers of one and two rows, L2 with four
* dummies at each row end; L3 is a row whose end runs are odd, in a ring of
* the maximum width; L4 is an empty n-well ring at the smallest box and the
* minimum width; L5 is a PMOS pair of the most fingers in one row, at the
* minimum size, on a bulk net of its own. L6 is a 1:6 NMOS mirror in one row
* with its sources on the substrate, in a ring 0.875 um wide, a width that is an
* odd number of 5 nm grid steps. L7 is a capacitor array of four groups at the
* smallest unit that rules MIM.a and MIM.f allow, L8 an array of two rows, and
* L9 an array of units at the longest side, 75 um. Each array's dummies lie on
* a shield net of its own.
.subckt winds_limits_test L1_D1 L1_D2 L1_G1 L1_G2 L1_S L2_D1 L2_D2 L2_G1 L2_G2 L2_S
+ L3_D1 L3_D2 L3_G1 L3_G2 L3_S L4_W L5_D1 L5_D2 L5_G1 L5_G2 L5_S L5_B L6_REF L6_OUT
+ L7_A_TOP L7_A_BOT L7_B_TOP L7_B_BOT L7_C_TOP L7_C_BOT L7_D_TOP L7_D_BOT L7_S
+ L8_A_TOP L8_A_BOT L8_B_TOP L8_B_BOT L8_S L9_A_TOP L9_A_BOT L9_S
+ VDD VSS

* NMOS pair, one row, minimum size, dummies on the source
XL1A L1_D1 L1_G1 L1_S VSS sg13_hv_nmos w=1.2u l=0.45u ng=4
XL1B L1_D2 L1_G2 L1_S VSS sg13_hv_nmos w=1.2u l=0.45u ng=4
XL1D L1_S VSS L1_S VSS sg13_hv_nmos w=0.6u l=0.45u ng=2

* PMOS pair, two rows, minimum size, four dummies at each end
XL2A L2_D1 L2_G1 L2_S VDD sg13_hv_pmos w=0.6u l=0.4u ng=2
XL2B L2_D2 L2_G2 L2_S VDD sg13_hv_pmos w=0.6u l=0.4u ng=2
XL2DA L2_D1 VDD L2_D1 VDD sg13_hv_pmos w=2.4u l=0.4u ng=8
XL2DB L2_D2 VDD L2_D2 VDD sg13_hv_pmos w=2.4u l=0.4u ng=8

* NMOS row DAAABBBD
XL3A L3_D1 L3_G1 L3_S VSS sg13_hv_nmos w=1.5u l=0.45u ng=3
XL3B L3_D2 L3_G2 L3_S VSS sg13_hv_nmos w=1.5u l=0.45u ng=3
XL3DA L3_D1 VSS L3_D1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XL3DB L3_D2 VSS L3_D2 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* PMOS pair, one row, 64 fingers a device at the minimum size
XL5A L5_D1 L5_G1 L5_S L5_B sg13_hv_pmos w=19.2u l=0.4u ng=64
XL5B L5_D2 L5_G2 L5_S L5_B sg13_hv_pmos w=19.2u l=0.4u ng=64
XL5D L5_S L5_B L5_S L5_B sg13_hv_pmos w=0.6u l=0.4u ng=2

* NMOS mirror 1:6, ten reference fingers, sources and dummies on the substrate
XL6R L6_REF L6_REF VSS VSS sg13_hv_nmos w=32.45u l=3.065u ng=10
XL6A L6_OUT L6_REF VSS VSS sg13_hv_nmos w=194.7u l=3.065u ng=60
XL6D VSS VSS VSS VSS sg13_hv_nmos w=6.49u l=3.065u ng=2

* Capacitor array, four groups at the smallest unit
XL7A1 L7_A_TOP L7_A_BOT cap_cmim w=1.14u l=1.145u
XL7B1 L7_B_TOP L7_B_BOT cap_cmim w=1.14u l=1.145u
XL7B2 L7_B_TOP L7_B_BOT cap_cmim w=1.14u l=1.145u
XL7C1 L7_C_TOP L7_C_BOT cap_cmim w=1.14u l=1.145u
XL7C2 L7_C_TOP L7_C_BOT cap_cmim w=1.14u l=1.145u
XL7D1 L7_D_TOP L7_D_BOT cap_cmim w=1.14u l=1.145u
XL7D2 L7_D_TOP L7_D_BOT cap_cmim w=1.14u l=1.145u
XL7D3 L7_D_TOP L7_D_BOT cap_cmim w=1.14u l=1.145u
XL7D4 L7_D_TOP L7_D_BOT cap_cmim w=1.14u l=1.145u
XL7DUM1 L7_S L7_S cap_cmim w=1.2u l=1.2u
XL7DUM2 L7_S L7_S cap_cmim w=1.2u l=1.2u
XL7DUM3 L7_S L7_S cap_cmim w=1.2u l=1.2u
XL7DUM4 L7_S L7_S cap_cmim w=1.2u l=1.2u
XL7DUM5 L7_S L7_S cap_cmim w=1.14u l=1.2u
XL7DUM6 L7_S L7_S cap_cmim w=1.14u l=1.2u
XL7DUM7 L7_S L7_S cap_cmim w=1.14u l=1.2u
XL7DUM8 L7_S L7_S cap_cmim w=1.14u l=1.2u
XL7DUM9 L7_S L7_S cap_cmim w=1.14u l=1.2u
XL7DUM10 L7_S L7_S cap_cmim w=1.14u l=1.2u
XL7DUM11 L7_S L7_S cap_cmim w=1.14u l=1.2u
XL7DUM12 L7_S L7_S cap_cmim w=1.14u l=1.2u
XL7DUM13 L7_S L7_S cap_cmim w=1.14u l=1.2u
XL7DUM14 L7_S L7_S cap_cmim w=1.14u l=1.2u
XL7DUM15 L7_S L7_S cap_cmim w=1.14u l=1.2u
XL7DUM16 L7_S L7_S cap_cmim w=1.14u l=1.2u
XL7DUM17 L7_S L7_S cap_cmim w=1.14u l=1.2u
XL7DUM18 L7_S L7_S cap_cmim w=1.14u l=1.2u
XL7DUM19 L7_S L7_S cap_cmim w=1.14u l=1.2u
XL7DUM20 L7_S L7_S cap_cmim w=1.14u l=1.2u
XL7DUM21 L7_S L7_S cap_cmim w=1.14u l=1.2u
XL7DUM22 L7_S L7_S cap_cmim w=1.14u l=1.2u
XL7DUM23 L7_S L7_S cap_cmim w=1.2u l=1.145u
XL7DUM24 L7_S L7_S cap_cmim w=1.2u l=1.145u

* Capacitor array, two rows
XL8A1 L8_A_TOP L8_A_BOT cap_cmim w=4u l=6u
XL8A2 L8_A_TOP L8_A_BOT cap_cmim w=4u l=6u
XL8B1 L8_B_TOP L8_B_BOT cap_cmim w=4u l=6u
XL8B2 L8_B_TOP L8_B_BOT cap_cmim w=4u l=6u
XL8B3 L8_B_TOP L8_B_BOT cap_cmim w=4u l=6u
XL8B4 L8_B_TOP L8_B_BOT cap_cmim w=4u l=6u
XL8DUM1 L8_S L8_S cap_cmim w=1.2u l=1.2u
XL8DUM2 L8_S L8_S cap_cmim w=1.2u l=1.2u
XL8DUM3 L8_S L8_S cap_cmim w=1.2u l=1.2u
XL8DUM4 L8_S L8_S cap_cmim w=1.2u l=1.2u
XL8DUM5 L8_S L8_S cap_cmim w=4u l=1.2u
XL8DUM6 L8_S L8_S cap_cmim w=4u l=1.2u
XL8DUM7 L8_S L8_S cap_cmim w=4u l=1.2u
XL8DUM8 L8_S L8_S cap_cmim w=4u l=1.2u
XL8DUM9 L8_S L8_S cap_cmim w=4u l=1.2u
XL8DUM10 L8_S L8_S cap_cmim w=4u l=1.2u
XL8DUM11 L8_S L8_S cap_cmim w=1.2u l=6u
XL8DUM12 L8_S L8_S cap_cmim w=1.2u l=6u
XL8DUM13 L8_S L8_S cap_cmim w=1.2u l=6u
XL8DUM14 L8_S L8_S cap_cmim w=1.2u l=6u

* Capacitor array, units at the longest side
XL9A1 L9_A_TOP L9_A_BOT cap_cmim w=75u l=1.14u
XL9A2 L9_A_TOP L9_A_BOT cap_cmim w=75u l=1.14u
XL9DUM1 L9_S L9_S cap_cmim w=1.2u l=1.2u
XL9DUM2 L9_S L9_S cap_cmim w=1.2u l=1.2u
XL9DUM3 L9_S L9_S cap_cmim w=1.2u l=1.2u
XL9DUM4 L9_S L9_S cap_cmim w=1.2u l=1.2u
XL9DUM5 L9_S L9_S cap_cmim w=75u l=1.2u
XL9DUM6 L9_S L9_S cap_cmim w=75u l=1.2u
XL9DUM7 L9_S L9_S cap_cmim w=1.2u l=1.14u
XL9DUM8 L9_S L9_S cap_cmim w=1.2u l=1.14u
XL9DUM9 L9_S L9_S cap_cmim w=1.2u l=1.14u
XL9DUM10 L9_S L9_S cap_cmim w=1.2u l=1.14u
.ends
