* Capacitor units for the schematic reader

.subckt capunits_sample A_TOP A_BOT B_TOP B_BOT VSS X Y
* Good array: one unit of A, two of B, three dummies of two sizes
XGA1 A_TOP A_BOT cap_cmim w=10u l=10u
XGB1 B_TOP B_BOT cap_cmim w=10u l=10u
XGB2 B_TOP B_BOT cap_cmim w = 10u l = 10u
XGDUM1 VSS VSS cap_cmim w=10u l=10u
XGDUM2 VSS VSS cap_cmim w=1.2u l=10u
XGDUM3 VSS VSS cap_cmim w=1.2u l=10u

* A unit of another size
XSA1 A_TOP A_BOT cap_cmim w=10u l=10u
XSA2 A_TOP A_BOT cap_cmim w=10u l=10.005u

* A unit on the wrong plates
XPA1 A_TOP A_BOT cap_cmim w=10u l=10u
XPA2 A_TOP B_BOT cap_cmim w=10u l=10u

* Dummies on two nets
XDA1 A_TOP A_BOT cap_cmim w=10u l=10u
XDDUM1 VSS VSS cap_cmim w=10u l=10u
XDDUM2 X X cap_cmim w=10u l=10u

* A dummy with its plates apart
XEA1 A_TOP A_BOT cap_cmim w=10u l=10u
XEDUM1 VSS Y cap_cmim w=10u l=10u

* A multiplier
XMA1 A_TOP A_BOT cap_cmim w=10u l=10u m=2

* Another model
XRA1 A_TOP A_BOT rppd w=1u l=3u

* No length
XLA1 A_TOP A_BOT cap_cmim w=10u

* A dummy without a length
XNA1 A_TOP A_BOT cap_cmim w=10u l=10u
XNDUM1 VSS VSS cap_cmim w=1.2u
.ends
