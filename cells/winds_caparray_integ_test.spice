* winds_caparray_integ_test schematic

* Written by tools/caparray_schematic.tcl from the array's plan; do not edit.
* An integrator's capacitors: 0.6 pF sampling (A) and 2.4 pF integrating (B) of 10 um by 10 um units.
* A ring of narrow dummy units surrounds them, with both plates of every
* dummy on VSS. The top plate comes first on each unit.
.subckt winds_caparray_integ_test A_TOP A_BOT B_TOP B_BOT VSS

* Group A, 4 units
XCA1 A_TOP A_BOT cap_cmim w=10u l=10u
XCA2 A_TOP A_BOT cap_cmim w=10u l=10u
XCA3 A_TOP A_BOT cap_cmim w=10u l=10u
XCA4 A_TOP A_BOT cap_cmim w=10u l=10u

* Group B, 16 units
XCB1 B_TOP B_BOT cap_cmim w=10u l=10u
XCB2 B_TOP B_BOT cap_cmim w=10u l=10u
XCB3 B_TOP B_BOT cap_cmim w=10u l=10u
XCB4 B_TOP B_BOT cap_cmim w=10u l=10u
XCB5 B_TOP B_BOT cap_cmim w=10u l=10u
XCB6 B_TOP B_BOT cap_cmim w=10u l=10u
XCB7 B_TOP B_BOT cap_cmim w=10u l=10u
XCB8 B_TOP B_BOT cap_cmim w=10u l=10u
XCB9 B_TOP B_BOT cap_cmim w=10u l=10u
XCB10 B_TOP B_BOT cap_cmim w=10u l=10u
XCB11 B_TOP B_BOT cap_cmim w=10u l=10u
XCB12 B_TOP B_BOT cap_cmim w=10u l=10u
XCB13 B_TOP B_BOT cap_cmim w=10u l=10u
XCB14 B_TOP B_BOT cap_cmim w=10u l=10u
XCB15 B_TOP B_BOT cap_cmim w=10u l=10u
XCB16 B_TOP B_BOT cap_cmim w=10u l=10u

* Dummy ring, 22 units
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
XCDUM17 VSS VSS cap_cmim w=1.2u l=10u
XCDUM18 VSS VSS cap_cmim w=1.2u l=10u
XCDUM19 VSS VSS cap_cmim w=1.2u l=10u
XCDUM20 VSS VSS cap_cmim w=1.2u l=10u
XCDUM21 VSS VSS cap_cmim w=1.2u l=10u
XCDUM22 VSS VSS cap_cmim w=1.2u l=10u
.ends
