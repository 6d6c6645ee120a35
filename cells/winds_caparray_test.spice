* winds_caparray_test schematic

* Two groups at 1:4 of 10 um by 10 um cap_cmim units, the ratio of a sampling
* to an integrating capacitor. A ring of dummy units surrounds them, with both
* plates of every dummy on VSS. The top plate comes first on each unit.
.subckt winds_caparray_test A_TOP A_BOT B_TOP B_BOT VSS

* Group A, one unit
XCA1 A_TOP A_BOT cap_cmim w=10u l=10u

* Group B, four units
XCB1 B_TOP B_BOT cap_cmim w=10u l=10u
XCB2 B_TOP B_BOT cap_cmim w=10u l=10u
XCB3 B_TOP B_BOT cap_cmim w=10u l=10u
XCB4 B_TOP B_BOT cap_cmim w=10u l=10u

* Dummy ring, sixteen units
XCD1 VSS VSS cap_cmim w=10u l=10u
XCD2 VSS VSS cap_cmim w=10u l=10u
XCD3 VSS VSS cap_cmim w=10u l=10u
XCD4 VSS VSS cap_cmim w=10u l=10u
XCD5 VSS VSS cap_cmim w=10u l=10u
XCD6 VSS VSS cap_cmim w=10u l=10u
XCD7 VSS VSS cap_cmim w=10u l=10u
XCD8 VSS VSS cap_cmim w=10u l=10u
XCD9 VSS VSS cap_cmim w=10u l=10u
XCD10 VSS VSS cap_cmim w=10u l=10u
XCD11 VSS VSS cap_cmim w=10u l=10u
XCD12 VSS VSS cap_cmim w=10u l=10u
XCD13 VSS VSS cap_cmim w=10u l=10u
XCD14 VSS VSS cap_cmim w=10u l=10u
XCD15 VSS VSS cap_cmim w=10u l=10u
XCD16 VSS VSS cap_cmim w=10u l=10u
.ends
