* conditions: supply, load and ramp from the sign-off parameters
Vdd vdd 0 pwl 0 0 CACE{tramp} CACE{vdd}
Cload out 0 CACE{cload}
Xdut out vdd 0 winds_opamp

.control
tran 10n 200u
meas tran vfinal find v(out) at=199u
.endc
.end
