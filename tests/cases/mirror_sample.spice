* mirror reader case

.subckt sample REF OUT VSS VDD
XR REF REF VSS VSS sg13_hv_nmos w=10u l=2u ng=2
XA OUT REF VSS VSS sg13_hv_nmos w=30u l=2u ng=6
XEQ OUT REF VSS VSS sg13_hv_nmos w=10u l=2u ng=2
XW OUT REF VSS VSS sg13_hv_nmos w=30.03u l=2u ng=6
XL OUT REF VSS VSS sg13_hv_nmos w=30u l=2.005u ng=6
XP OUT REF VDD VDD sg13_hv_pmos w=30u l=2u ng=6
XODD OUT REF VSS VSS sg13_hv_nmos w=25u l=2u ng=5
XONE OUT REF VSS VSS sg13_hv_nmos w=5u l=2u ng=1
.ends
