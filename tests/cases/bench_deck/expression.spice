* expression: Python expressions over the conditions
Vdd vdd 0 CACE{vdd}
Vcm cm 0 CACE[CACE{vdd} / 2]
Vstep step 0 pulse 0 1 0 CACE[(CACE{tramp} + 2e-6) * 0.5] 1n
Cload out 0 CACE[2*CACE{cload}]
Rload out 0 1e6

.control
op
.endc
.end
