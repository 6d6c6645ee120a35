* netlist reader case

.subckt sample A B VSS
XM1 A B VSS VSS sg13_hv_nmos
+ w=20u l=3u ng=4
XM2 A B VSS VSS sg13_hv_nmos w = 1.5u l = 450n
XM3 A B VSS VSS sg13_hv_nmos w=2u l=1u m=2
XM4 A B VSS VSS sg13_hv_nmos w=2u l=1u ng=two
XM5 A B VSS VSS sg13_hv_nmos l=1u
.ends
