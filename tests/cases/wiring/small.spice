* Two pairs, one matched and one not
.subckt small IN_P IN_N OUT_P OUT_N VSS
X1 OUT_P IN_P TAIL VSS sg13_hv_nmos w=1u l=0.45u
X2 OUT_N IN_N TAIL VSS sg13_hv_nmos w=1u l=0.45u
C1 IN_P VSS 10f
C2 IN_N VSS 10.2f
C3 OUT_P VSS 12f
C4 OUT_N VSS 10f
.ends small
