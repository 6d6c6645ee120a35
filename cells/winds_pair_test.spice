* winds_pair_test schematic

* N1 is the op-amp input pair at 60 um2 of gate per device, N2 a small pair
* and P1 a PMOS pair in its well. Every row ends in a dummy whose gate is tied
* to the bulk. In two rows a dummy's source and drain sit on the drain beside
* it; in one row the row ends in sources, so the dummies sit on the source.
.subckt winds_pair_test N1_D1 N1_D2 N1_G1 N1_G2 N1_S N2_D1 N2_D2 N2_G1 N2_G2 N2_S
+ P1_D1 P1_D2 P1_G1 P1_G2 P1_S VDD VSS

* input pair size
XN1A N1_D1 N1_G1 N1_S VSS sg13_hv_nmos w=20u l=3u ng=4
XN1B N1_D2 N1_G2 N1_S VSS sg13_hv_nmos w=20u l=3u ng=4
XN1DA N1_D1 VSS N1_D1 VSS sg13_hv_nmos w=10u l=3u ng=2
XN1DB N1_D2 VSS N1_D2 VSS sg13_hv_nmos w=10u l=3u ng=2

* small pair in one row
XN2A N2_D1 N2_G1 N2_S VSS sg13_hv_nmos w=2u l=0.45u ng=4
XN2B N2_D2 N2_G2 N2_S VSS sg13_hv_nmos w=2u l=0.45u ng=4
XN2D N2_S VSS N2_S VSS sg13_hv_nmos w=1u l=0.45u ng=2

* PMOS pair, load size
XP1A P1_D1 P1_G1 P1_S VDD sg13_hv_pmos w=10u l=1.3u ng=4
XP1B P1_D2 P1_G2 P1_S VDD sg13_hv_pmos w=10u l=1.3u ng=4
XP1DA P1_D1 VDD P1_D1 VDD sg13_hv_pmos w=5u l=1.3u ng=2
XP1DB P1_D2 VDD P1_D2 VDD sg13_hv_pmos w=5u l=1.3u ng=2
.ends
