* power: a Python operator that the deck does not take
Vdd vdd 0 CACE{vdd}
Vsq sq 0 CACE[CACE{vdd} ** 2]
R1 vdd sq 1k
.control
op
.endc
.end
