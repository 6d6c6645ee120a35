* winds_caparray_test schematic

* Written by tools/caparray_schematic.tcl from the array's plan; do not edit.
* Two groups at 1:4 of 10 um by 10 um units, the ratio of a sampling to an integrating capacitor.
* A ring of narrow dummy units surrounds them, with both plates of every
* dummy on VSS. The top plate comes first on each unit.
.subckt winds_caparray_test A_TOP A_BOT B_TOP B_BOT VSS

* Group A, 1 unit
XCA1 A_TOP A_BOT cap_cmim w=10u l=10u

* Group B, 4 units
XCB1 B_TOP B_BOT cap_cmim w=10u l=10u
XCB2 B_TOP B_BOT cap_cmim w=10u l=10u
XCB3 B_TOP B_BOT cap_cmim w=10u l=10u
XCB4 B_TOP B_BOT cap_cmim w=10u l=10u

* Dummy ring, 16 units
XCDUM1 VSS VSS cap_cmim w=1.2u l=1.2u
XCDUM2 VSS VSS cap_cmim w=1.2u l=1.2u
XCDUM3 VSS VSS cap_cmim w=1.2u l=1.2u
XCDUM4 VSS VSS cap_cmim w=1.2u l=1.2u
XCDUM5 VSS VSS cap_cmim w=10u l=1.2u
XCDUM6 VSS VSS cap_cmim w=10u l=1.2u
XCDUM7 VSS VSS cap_cmim w=10u l=1.2u
XCDUM8 VSS VSS cap_cmim w=10u l=1.2u
XCDUM9 VSS VSS cap_cmim w=10u l=1.2u
XCDUM10 VSS VSS cap_cmim w=10u l=1.2u
XCDUM11 VSS VSS cap_cmim w=10u l=1.2u
XCDUM12 VSS VSS cap_cmim w=10u l=1.2u
XCDUM13 VSS VSS cap_cmim w=10u l=1.2u
XCDUM14 VSS VSS cap_cmim w=10u l=1.2u
XCDUM15 VSS VSS cap_cmim w=1.2u l=10u
XCDUM16 VSS VSS cap_cmim w=1.2u l=10u
.ends
