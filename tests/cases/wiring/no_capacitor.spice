* Devices and no capacitor at all
.subckt no_capacitor D G S VSS
X1 D G S VSS sg13_hv_nmos w=1u l=0.45u
.ends no_capacitor
