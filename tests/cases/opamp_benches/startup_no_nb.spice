* Op-amp stand-in without node nb

.subckt winds_opamp vdd vss inp inn out trim0 trim1 trim2 trim3

* Draw 200 uA in full once node s reaches 1 V
Bbias vdd vss i = 200u * v(s,vss)

* Charge s within 1 ns whenever VDD is up
Bready vss s i = v(vdd,vss) > vdd*(1 - 1e-6) ? 1m : 0
Rs s vss 1k
Cs s vss 1p

* Pull the PMOS gates 1 V below VDD at full bias
Bgate gate vss v = v(vdd,vss) - v(s,vss)
Rp1 gate p1 100k
Cp1 p1 vss 1p
Rp2 gate p2 100k
Cp2 p2 vss 1p

* Follow the positive input
Eout out vss inp vss 1

.ends
