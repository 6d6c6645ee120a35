* Op-amp stand-in whose bias starts only while VDD ramps

.subckt winds_opamp vdd vss inp inn out trim0 trim1 trim2 trim3

* Draw 200 uA in full once node nb reaches 1 V
Bbias vdd vss i = 200u * v(nb,vss)

* Hold nb in one of two states, and push it on while VDD is below its value
*
* This is the constant-gm loop without its start-up, which starts during a
* ramp and stays off when it is released at full VDD.
Bloop vss nb i = min(2m*v(nb,vss)*v(nb,vss) + (v(vdd,vss) < vdd*(1 - 1e-6) ? 1m : 0), 1m*v(vdd,vss)/3.3)
Rnb nb vss 1k
Cnb nb vss 1p
.nodeset v(nb)=1

* Pull the PMOS gates 1 V below VDD at full bias
Bgate gate vss v = v(vdd,vss) - v(nb,vss)
Rp1 gate p1 100k
Cp1 p1 vss 1p
Rp2 gate p2 100k
Cp2 p2 vss 1p

* Follow the positive input
Eout out vss inp vss 1

.ends
