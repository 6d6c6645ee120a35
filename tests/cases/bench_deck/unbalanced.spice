* unbalanced: an expression without its closing bracket
Vdd vdd 0 CACE{vdd}
Vcm cm 0 CACE[CACE{vdd} / 2
R1 vdd cm 1k
.control
op
.endc
.end
