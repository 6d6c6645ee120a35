* winds_guardring_test schematic

* One NMOS in a p+ substrate ring and one PMOS in an n+ well ring.
.subckt winds_guardring_test D G S PD PG PS VDD VSS
XN D G S VSS sg13_hv_nmos w=2u l=0.45u ng=1
XP PD PG PS VDD sg13_hv_pmos w=2u l=0.45u ng=1
.ends
