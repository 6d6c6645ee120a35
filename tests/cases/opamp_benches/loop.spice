* Two-pole op-amp stand-in with a trimmed gm

* The test sets rbias, gm8, r1, c1 and rout with .param lines.

.subckt winds_opamp vdd vss inp inn out trim0 trim1 trim2 trim3

* Draw the bias current
Rbias vdd vss {rbias}

* Scale gm by 16/(8 + code), the code read from the trim inputs
Bgm vss x i = 16*gm8/(8 + (v(trim0,vss) + 2*v(trim1,vss) + 4*v(trim2,vss) + 8*v(trim3,vss))/v(vdd,vss)) * v(inp,inn)
R1 x vss {r1}
C1 x vss {c1}

* Buffer into the load through the output resistance
Ebuf y vss x vss 1
Rout y out {rout}

.ends
