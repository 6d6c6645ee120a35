* winds_caparray_cc_test schematic

* Written by tools/caparray_schematic.tcl from the array's plan; do not edit.
* One group of eight 10 um by 10 um units, about the op-amp's Miller capacitor of 1.2 pF.
* A ring of narrow dummy units surrounds them, with both plates of every
* dummy on VSS. The top plate comes first on each unit.
.subckt winds_caparray_cc_test C_TOP C_BOT VSS

* Group C, 8 units
XCC1 C_TOP C_BOT cap_cmim w=10u l=10u
XCC2 C_TOP C_BOT cap_cmim w=10u l=10u
XCC3 C_TOP C_BOT cap_cmim w=10u l=10u
XCC4 C_TOP C_BOT cap_cmim w=10u l=10u
XCC5 C_TOP C_BOT cap_cmim w=10u l=10u
XCC6 C_TOP C_BOT cap_cmim w=10u l=10u
XCC7 C_TOP C_BOT cap_cmim w=10u l=10u
XCC8 C_TOP C_BOT cap_cmim w=10u l=10u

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
XCDUM13 VSS VSS cap_cmim w=1.2u l=10u
XCDUM14 VSS VSS cap_cmim w=1.2u l=10u
XCDUM15 VSS VSS cap_cmim w=1.2u l=10u
XCDUM16 VSS VSS cap_cmim w=1.2u l=10u
.ends
