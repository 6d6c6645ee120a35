* resistor: value error of the winds_resistor_test sections

* A current of 10 uA is forced from RA to RB, with RB and the substrate at
* ground and the taps open. The voltage across each section gives its
* resistance. At 10 uA the whole resistor holds about 0.22 V, which keeps the
* sections near the bias at which the kit models the sheet resistance.
Xdut ra t8 t9 t11 t15 rb vss winds_resistor_test
Vss vss 0 0
Vrb rb 0 0
Ira 0 ra 10u

.control
set num_threads=1
* Designed values in ohm, written by tools/resistor_values.tcl from the generator's formula
let design_ra_t8 = 7557.9324
let design_t8_t9 = 944.7416
let design_t9_t11 = 1889.4831
let design_t11_t15 = 3778.9662
let design_t15_rb = 7557.9324
let design_ra_rb = 21729.0557
* End of the designed values
op
let r_ra_t8 = (v(ra) - v(t8)) / 10u
let r_t8_t9 = (v(t8) - v(t9)) / 10u
let r_t9_t11 = (v(t9) - v(t11)) / 10u
let r_t11_t15 = (v(t11) - v(t15)) / 10u
let r_t15_rb = (v(t15) - v(rb)) / 10u
let r_ra_rb = (v(ra) - v(rb)) / 10u
let e_ra_t8 = abs(r_ra_t8 / design_ra_t8 - 1) * 100
let e_t8_t9 = abs(r_t8_t9 / design_t8_t9 - 1) * 100
let e_t9_t11 = abs(r_t9_t11 / design_t9_t11 - 1) * 100
let e_t11_t15 = abs(r_t11_t15 / design_t11_t15 - 1) * 100
let e_t15_rb = abs(r_t15_rb / design_t15_rb - 1) * 100
let e_ra_rb = abs(r_ra_rb / design_ra_rb - 1) * 100
echo "r_ra_t8 = $&r_ra_t8"
echo "r_t8_t9 = $&r_t8_t9"
echo "r_t9_t11 = $&r_t9_t11"
echo "r_t11_t15 = $&r_t11_t15"
echo "r_t15_rb = $&r_t15_rb"
echo "r_ra_rb = $&r_ra_rb"
echo "error_pct = $&e_ra_t8"
echo "error_pct = $&e_t8_t9"
echo "error_pct = $&e_t9_t11"
echo "error_pct = $&e_t11_t15"
echo "error_pct = $&e_t15_rb"
echo "error_pct = $&e_ra_rb"
.endc
.end
