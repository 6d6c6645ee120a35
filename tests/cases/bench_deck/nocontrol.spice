* nocontrol: no control section
Vdd vdd 0 CACE{vdd}
R1 vdd 0 1k
.op
.end
