* Op-amp stand-in whose bias runs whatever its gates hold

.subckt winds_opamp vdd vss inp inn out trim0 trim1 trim2 trim3

* Draw 200 uA at full VDD
Bbias vdd vss i = 200u * v(vdd,vss)/vdd

* Carry the nodes that the bench holds, with no bearing on the bias
Rp1 vdd p1 100k
Cp1 p1 vss 1p
Rp2 vdd p2 100k
Cp2 p2 vss 1p
Rnb nb vss 100k
Cnb nb vss 1p

* Follow the positive input
Eout out vss inp vss 1

.ends
