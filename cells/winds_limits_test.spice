* winds_limits_test schematic

* The generators at their limits: L1 and L2 are pairs at the minimum finger
* width and length and the fewest fingers of one and two rows, L2 with four
* dummies at each row end; L3 is a row whose end runs are odd, in a ring of
* the maximum width; L4 is an empty n-well ring at the smallest box and the
* minimum width; L5 is a PMOS pair of the most fingers in one row, at the
* minimum size, on a bulk net of its own. L6 is a 1:6 NMOS mirror in one row
* with its sources on the substrate, in a ring 0.875 um wide, a width that is an
* odd number of 5 nm grid steps.
.subckt winds_limits_test L1_D1 L1_D2 L1_G1 L1_G2 L1_S L2_D1 L2_D2 L2_G1 L2_G2 L2_S
+ L3_D1 L3_D2 L3_G1 L3_G2 L3_S L4_W L5_D1 L5_D2 L5_G1 L5_G2 L5_S L5_B L6_REF L6_OUT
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
.ends
