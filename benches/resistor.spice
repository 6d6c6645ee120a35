* resistor: value error of the sections of both resistor cells

* A current of 10 uA is forced from RA to RB of each cell, with RB and the
* substrate at ground and the taps open. The voltage across each section gives
* its resistance. At 10 uA winds_resistor_test holds about 0.22 V and
* winds_resistor_short_test about 6 mV, near the bias at which the kit models
* the sheet resistance.
Xdut ra t8 t9 t11 t15 rb vss winds_resistor_test
Xshort sra st1 st4 st5 st7 srb vss winds_resistor_short_test
Vss vss 0 0
Vrb rb 0 0
Ira 0 ra 10u
Vsrb srb 0 0
Isra 0 sra 10u

.control
set num_threads=1
* Designed values in ohm, written by tools/resistor_values.tcl from the generator's formula
let design_ra_t8 = 7564.5644
let design_t8_t9 = 945.4896
let design_t9_t11 = 1890.9792
let design_t11_t15 = 3781.9585
let design_t15_rb = 7564.5644
let design_ra_rb = 21747.5560
let design_sra_st1 = 53.1070
let design_st1_st4 = 159.1594
let design_st4_st5 = 53.0531
let design_st5_st7 = 106.1063
let design_st7_srb = 265.3195
let design_sra_srb = 636.7454
* End of the designed values
op
* Sections between neighbouring ports and the whole, written by tools/resistor_values.tcl
let r_ra_t8 = (v(ra) - v(t8)) / 10u
let e_ra_t8 = abs(r_ra_t8 / design_ra_t8 - 1) * 100
echo "r_ra_t8 = $&r_ra_t8"
echo "error_pct = $&e_ra_t8"
let r_t8_t9 = (v(t8) - v(t9)) / 10u
let e_t8_t9 = abs(r_t8_t9 / design_t8_t9 - 1) * 100
echo "r_t8_t9 = $&r_t8_t9"
echo "error_pct = $&e_t8_t9"
let r_t9_t11 = (v(t9) - v(t11)) / 10u
let e_t9_t11 = abs(r_t9_t11 / design_t9_t11 - 1) * 100
echo "r_t9_t11 = $&r_t9_t11"
echo "error_pct = $&e_t9_t11"
let r_t11_t15 = (v(t11) - v(t15)) / 10u
let e_t11_t15 = abs(r_t11_t15 / design_t11_t15 - 1) * 100
echo "r_t11_t15 = $&r_t11_t15"
echo "error_pct = $&e_t11_t15"
let r_t15_rb = (v(t15) - v(rb)) / 10u
let e_t15_rb = abs(r_t15_rb / design_t15_rb - 1) * 100
echo "r_t15_rb = $&r_t15_rb"
echo "error_pct = $&e_t15_rb"
let r_ra_rb = (v(ra) - v(rb)) / 10u
let e_ra_rb = abs(r_ra_rb / design_ra_rb - 1) * 100
echo "r_ra_rb = $&r_ra_rb"
echo "error_pct = $&e_ra_rb"
let r_sra_st1 = (v(sra) - v(st1)) / 10u
let e_sra_st1 = abs(r_sra_st1 / design_sra_st1 - 1) * 100
echo "r_sra_st1 = $&r_sra_st1"
echo "error_pct = $&e_sra_st1"
let r_st1_st4 = (v(st1) - v(st4)) / 10u
let e_st1_st4 = abs(r_st1_st4 / design_st1_st4 - 1) * 100
echo "r_st1_st4 = $&r_st1_st4"
echo "error_pct = $&e_st1_st4"
let r_st4_st5 = (v(st4) - v(st5)) / 10u
let e_st4_st5 = abs(r_st4_st5 / design_st4_st5 - 1) * 100
echo "r_st4_st5 = $&r_st4_st5"
echo "error_pct = $&e_st4_st5"
let r_st5_st7 = (v(st5) - v(st7)) / 10u
let e_st5_st7 = abs(r_st5_st7 / design_st5_st7 - 1) * 100
echo "r_st5_st7 = $&r_st5_st7"
echo "error_pct = $&e_st5_st7"
let r_st7_srb = (v(st7) - v(srb)) / 10u
let e_st7_srb = abs(r_st7_srb / design_st7_srb - 1) * 100
echo "r_st7_srb = $&r_st7_srb"
echo "error_pct = $&e_st7_srb"
let r_sra_srb = (v(sra) - v(srb)) / 10u
let e_sra_srb = abs(r_sra_srb / design_sra_srb - 1) * 100
echo "r_sra_srb = $&r_sra_srb"
echo "error_pct = $&e_sra_srb"
* End of the sections
.endc
.end
