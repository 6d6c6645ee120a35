* Op-amp stand-in whose output swing stops short of the slew thresholds

.subckt winds_opamp vdd vss inp inn out trim0 trim1 trim2 trim3

* Slew at 20 V/us into the load
Bout vss out i = max(-120u, min(120u, 10m*v(inp,inn)))
Cint out vss 1p
Rleak out vss 1g

* Hold the output within 0.25 V of mid-supply
Blimit out vss i = max(0, v(out,vss) - v(vdd,vss)/2 - 0.25) - max(0, v(vdd,vss)/2 - 0.25 - v(out,vss))

.ends
