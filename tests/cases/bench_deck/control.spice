* control: a condition inside the control section
Vdd vdd 0 CACE{vdd}
R1 vdd 0 1k
.control
op
let limit = CACE{vdd} * 0.9
.endc
.end
