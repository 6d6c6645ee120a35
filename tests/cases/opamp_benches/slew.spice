* Op-amp stand-in that slews at set rates

* The test sets slew_up, slew_down and slew_cint with .param lines.

.subckt winds_opamp vdd vss inp inn out trim0 trim1 trim2 trim3

* Clamp the output current to slew_up and slew_down
*
* The wide gm keeps the linear region below 20 mV, so every edge still
* slews where it passes the thresholds 0.2 V short of its end. Rleak gives
* the output a DC path.
Bout vss out i = max(-slew_down, min(slew_up, 10m*v(inp,inn)))
Cint out vss {slew_cint}
Rleak out vss 1g

.ends
