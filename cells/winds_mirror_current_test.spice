* winds_mirror_current_test schematic

* M is a 1:8 NMOS mirror that a random probe drew: six 30.36 um by 0.485 um
* reference fingers in one row, one dummy at each row end, its sources on a net
* of their own, in a p+ ring 0.69 um wide at a margin of 2.3 um. At 751 uA into
* the reference it carries 6 mA out.
.subckt winds_mirror_current_test M_REF M_OUT M_S VSS

* NMOS mirror 1:8
XMR M_REF M_REF M_S VSS sg13_hv_nmos w=182.16u l=0.485u ng=6
XMA M_OUT M_REF M_S VSS sg13_hv_nmos w=1457.28u l=0.485u ng=48
XMD M_S VSS M_S VSS sg13_hv_nmos w=60.72u l=0.485u ng=2
.ends
