* simpath: a CACE folder that a sign-off deck cannot reach
Vdd vdd 0 CACE{vdd}
R1 vdd 0 1k
.include CACE{simpath}/stimulus.spice
.control
op
.endc
.end
