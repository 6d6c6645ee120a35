* noends: a cell definition that is never closed
Vdd vdd 0 CACE{vdd}
Xdut vdd 0 winds_opamp
.control
op
.endc
.subckt winds_opamp A B
R1 A B 1k
.end
