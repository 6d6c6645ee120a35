* winds_opamp whose input device names no model of the kit
.subckt winds_opamp VDD VSS INP INN OUT TRIM0 TRIM1 TRIM2 TRIM3
XM1 OUT INN VSS VSS sg13_hv_nmos_unknown w=27.5u l=2.2u ng=4 m=1
XM6 OUT INP VDD VDD sg13_hv_pmos w=148.14u l=0.5u ng=36 m=1
.ends
