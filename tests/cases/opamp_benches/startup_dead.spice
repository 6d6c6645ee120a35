* Op-amp stand-in whose bias never starts during a VDD ramp

.subckt winds_opamp vdd vss inp inn out trim0 trim1 trim2 trim3

* Draw 200 uA in full once node s reaches 1 V
Bbias vdd vss i = 200u * v(s,vss)

* Hold s in one of two states, as a self-biased loop without start-up does
*
* s = 0 is stable and is the only state while VDD is 0, so a ramp leaves the
* bias off. The operating point at full VDD starts from the nodeset and finds
* s = 1.
Bloop vss s i = min(2m*v(s,vss)*v(s,vss), 1m*v(vdd,vss)/3.3)
Rs s vss 1k
Cs s vss 1p
.nodeset v(s)=1

* Follow the positive input
Eout out vss inp vss 1

.ends
