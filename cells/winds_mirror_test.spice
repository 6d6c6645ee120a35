* winds_mirror_test schematic

* NM is a 1:4 NMOS mirror at the size of the hand-sized tail M5, in two rows.
* PM is a 1:2 PMOS mirror at the size of the hand-sized load M3, in one row.
* Each reference is diode-connected, the sources lie on the supply, and every
* row ends in a dummy finger whose gate, source and drain sit on the supply.
.subckt winds_mirror_test NREF NOUT PREF POUT VDD VSS

* NMOS mirror, M5 size
XNMR NREF NREF VSS VSS sg13_hv_nmos w=38u l=1u ng=4
XNMA NOUT NREF VSS VSS sg13_hv_nmos w=152u l=1u ng=16
XNMD VSS VSS VSS VSS sg13_hv_nmos w=38u l=1u ng=4

* PMOS mirror, M3 size
XPMR PREF PREF VDD VDD sg13_hv_pmos w=34u l=1.2u ng=4
XPMA POUT PREF VDD VDD sg13_hv_pmos w=68u l=1.2u ng=8
XPMD VDD VDD VDD VDD sg13_hv_pmos w=17u l=1.2u ng=2
.ends
