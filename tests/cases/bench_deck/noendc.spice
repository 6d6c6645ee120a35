* noendc: a control section that is never closed
Vdd vdd 0 CACE{vdd}
R1 vdd 0 1k
.control
op
.end
