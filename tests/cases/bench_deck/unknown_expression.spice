* unknown_expression: a name that is no condition
Vdd vdd 0 CACE{vdd}
Vcm cm 0 CACE[CACE{vdd} * gain]
R1 vdd cm 1k
.control
op
.endc
.end
