* winds_latchup_test schematic

* Two sets that a random probe drew legally and that left parts of their N+
* active far from a tie before the tie strip between rows: B is an NMOS pair
* (six 16.03 um by 6.77 um fingers a device, two rows, one dummy at each row
* end) in a ring 1.5 um wide at a margin of 4.865 um, and M is a 1:3 NMOS
* mirror (four 11.655 um by 6.24 um reference fingers, two rows, three dummies
* at each row end) with its sources on a net of their own, in a ring 0.695 um
* wide at a margin of 6.915 um. Both rings lie on the substrate.
.subckt winds_latchup_test B_D1 B_D2 B_G1 B_G2 B_S M_REF M_OUT M_S VSS

* NMOS pair, set B
XBA B_D1 B_G1 B_S VSS sg13_hv_nmos w=96.18u l=6.77u ng=6
XBB B_D2 B_G2 B_S VSS sg13_hv_nmos w=96.18u l=6.77u ng=6
XBDA B_D1 VSS B_D1 VSS sg13_hv_nmos w=32.06u l=6.77u ng=2
XBDB B_D2 VSS B_D2 VSS sg13_hv_nmos w=32.06u l=6.77u ng=2

* NMOS mirror 1:3, sources on their own net
XMR M_REF M_REF M_S VSS sg13_hv_nmos w=46.62u l=6.24u ng=4
XMA M_OUT M_REF M_S VSS sg13_hv_nmos w=139.86u l=6.24u ng=12
XMD M_S VSS M_S VSS sg13_hv_nmos w=139.86u l=6.24u ng=12
.ends
