* Op-amp stand-in whose bias never starts

.subckt winds_opamp vdd vss inp inn out trim0 trim1 trim2 trim3

* Draw 200 uA in full once node nb reaches 1 V
Bbias vdd vss i = 200u * v(nb,vss)

* Hold nb in one of two states, as a self-biased loop without start-up does
*
* nb = 0 is stable and is the only state while VDD is 0, so a ramp leaves the
* bias off. The operating point at full VDD starts from the nodeset and finds
* nb = 1. A PMOS gate more than 1.5 V below VDD starts the loop, so a release
* with p1 or p2 at 0 V instead of VDD would start it.
Bloop vss nb i = min(2m*v(nb,vss)*v(nb,vss) + ((v(vdd,p1) > 1.5) || (v(vdd,p2) > 1.5) ? 1m : 0), 1m*v(vdd,vss)/3.3)
Rnb nb vss 1k
Cnb nb vss 1p
.nodeset v(nb)=1

* Pull the PMOS gates 1 V below VDD at full bias
*
* During the 1 us ramp the gates lag VDD by 0.33 V, well short of 1.5 V.
Bgate gate vss v = v(vdd,vss) - v(nb,vss)
Rp1 gate p1 100k
Cp1 p1 vss 1p
Rp2 gate p2 100k
Cp2 p2 vss 1p

* Follow the positive input
Eout out vss inp vss 1

.ends
