* mirror: current ratio error of the test mirrors

* Each reference of winds_mirror_test carries the current of its hand-sized
* device at tt: the tail M5 for the NMOS mirror and the load M3 for the PMOS
* one. The 1:8 mirror of winds_mirror_current_test carries 751 uA, 6 mA out.
* A unity-gain source holds each output drain at its reference's drain
* voltage.
Vdd vdd 0 {vdd}
Vss vss 0 0
Xdut nref nout pref pout vdd vss winds_mirror_test
Xcurrent mref mout vss vss winds_mirror_current_test

* NMOS 1:4 at 39 uA
Inref vdd nref 39u
Enout nhold 0 nref 0 1
Vnout nhold nout 0

* PMOS 1:2 at 19.5 uA
Ipref pref 0 19.5u
Epout phold 0 pref 0 1
Vpout pout phold 0

* NMOS 1:8 at 751 uA
Imref vdd mref 751u
Emout mhold 0 mref 0 1
Vmout mhold mout 0

.control
set num_threads=1
op
let nerr = abs(i(vnout) / (4 * 39u) - 1) * 100
let perr = abs(i(vpout) / (2 * 19.5u) - 1) * 100
let merr = abs(i(vmout) / (8 * 751u) - 1) * 100
echo "nmos_vds = $&v(nref)"
let vsd = v(vdd) - v(pref)
echo "pmos_vsd = $&vsd"
echo "nmos_error_pct = $&nerr"
echo "pmos_error_pct = $&perr"
echo "current_vds = $&v(mref)"
echo "current_error_pct = $&merr"
echo "ratio_error_pct = $&nerr"
echo "ratio_error_pct = $&perr"
echo "ratio_error_pct = $&merr"
.endc
.end
