* Op-amp stand-in whose loop gain stays below 0 dB

.subckt winds_opamp vdd vss inp inn out trim0 trim1 trim2 trim3

* Draw the bias current
Rbias vdd vss 16.5k

* Amplify by 0.5 at most, so the loop gain never reaches 1
Bgm vss x i = 5u * v(inp,inn)
R1 x vss 100k
C1 x vss 1p
Ebuf out vss x vss 1

.ends
