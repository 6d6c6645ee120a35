* unknown: a condition that sign-off does not set
Vdd vdd 0 CACE{vdd}
Vbias bias 0 CACE{corner}
R1 vdd bias 1k
.control
op
.endc
.end
