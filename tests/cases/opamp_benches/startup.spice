* Op-amp stand-in whose bias settles after VDD is reached

* The test sets bias_current and settle_tau with .param lines.

.subckt winds_opamp vdd vss inp inn out trim0 trim1 trim2 trim3

* Draw bias_current in full once node nb reaches 1 V
Bbias vdd vss i = bias_current * v(nb,vss)

* Charge nb with the time constant settle_tau from the moment VDD is reached
*
* The threshold sits 1 ppm below VDD, so the switch falls on the ramp's end
* to within 1 ns even for the 100 us ramp. In the release case VDD is up
* from the start, so nb charges from its initial 0 V at t = 0.
Bready vss nb i = v(vdd,vss) > vdd*(1 - 1e-6) ? 1m : 0
Rnb nb vss 1k
Cnb nb vss {settle_tau/1e3}

* Pull the PMOS gates 1 V below VDD at full bias
Bgate gate vss v = v(vdd,vss) - v(nb,vss)
Rp1 gate p1 100k
Cp1 p1 vss 1p
Rp2 gate p2 100k
Cp2 p2 vss 1p

* Follow the positive input
Eout out vss inp vss 1

.ends
