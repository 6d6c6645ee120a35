* Op-amp stand-in whose bias settles after VDD is reached

* The test sets bias_current and settle_tau with .param lines.

.subckt winds_opamp vdd vss inp inn out trim0 trim1 trim2 trim3

* Draw bias_current in full once node s reaches 1 V
Bbias vdd vss i = bias_current * v(s,vss)

* Charge s with the time constant settle_tau from the moment VDD is reached
*
* The threshold sits 1 ppm below VDD, so the switch falls on the ramp's end
* to within 1 ns even for the 100 us ramp.
Bready vss s i = v(vdd,vss) > vdd*(1 - 1e-6) ? 1m : 0
Rs s vss 1k
Cs s vss {settle_tau/1e3}

* Follow the positive input
Eout out vss inp vss 1

.ends
