* caparray: capacitance ratio error of every capacitor array cell

* Each top plate sits at the common mode of half the supply through a source
* that reads its current, as on an integrator's virtual ground. One bottom
* plate of each array is driven at a time, so a top plate's current holds its
* own capacitance and any coupling from the other group's bottom plate. A
* third run drives the first group's top plate alone, and the second group's
* top plate reads the coupling between the two.
Vss vss 0 0

* 1:4 test array
Xtest t_a_top t_a_bot t_b_top t_b_bot vss winds_caparray_test
Vtat t_a_top 0 dc {vdd/2}
Vtbt t_b_top 0 dc {vdd/2}
Vtab t_a_bot 0 dc {vdd/2} ac 1
Vtbb t_b_bot 0 dc {vdd/2} ac 0

* Integrator array, 4:16
Xinteg i_a_top i_a_bot i_b_top i_b_bot vss winds_caparray_integ_test
Viat i_a_top 0 dc {vdd/2}
Vibt i_b_top 0 dc {vdd/2}
Viab i_a_bot 0 dc {vdd/2} ac 1
Vibb i_b_bot 0 dc {vdd/2} ac 0

* Miller capacitor array of eight units, against one kit unit of the same size
Xcc c_top c_bot vss winds_caparray_cc_test
Vct c_top 0 dc {vdd/2}
Vcb c_bot 0 dc {vdd/2} ac 1
Xunit u_top u_bot cap_cmim w=10u l=10u
Vut u_top 0 dc {vdd/2}
Vub u_bot 0 dc {vdd/2} ac 1

.control
set num_threads=1
setplot const
let omega = 2 * pi * 1e6
let t_ca = 0
let t_ab = 0
let t_cb = 0
let t_ba = 0
let i_ca = 0
let i_ab = 0
let i_cb = 0
let i_ba = 0
let c_c = 0
let c_unit = 0

* Drive the first group of each array
ac lin 1 1meg 1meg
let t_ca = mag(i(vtat)) / omega
let t_ba = mag(i(vtbt)) / omega
let i_ca = mag(i(viat)) / omega
let i_ba = mag(i(vibt)) / omega
let c_c = mag(i(vct)) / omega
let c_unit = mag(i(vut)) / omega

* Drive the second group
alter @vtab[acmag] = 0
alter @viab[acmag] = 0
alter @vcb[acmag] = 0
alter @vub[acmag] = 0
alter @vtbb[acmag] = 1
alter @vibb[acmag] = 1
ac lin 1 1meg 1meg
let t_cb = mag(i(vtbt)) / omega
let t_ab = mag(i(vtat)) / omega
let i_cb = mag(i(vibt)) / omega
let i_ab = mag(i(viat)) / omega

* Drive the first group's top plate alone
alter @vtbb[acmag] = 0
alter @vibb[acmag] = 0
alter @vtat[acmag] = 1
alter @viat[acmag] = 1
ac lin 1 1meg 1meg
let t_tops = mag(i(vtbt)) / omega
let i_tops = mag(i(vibt)) / omega

* 1:4 test array
let scaled = t_ca * 1e15
echo "test_a_ff = $&scaled"
let scaled = t_cb * 1e15
echo "test_b_ff = $&scaled"
let scaled = t_ba * 1e15
echo "test_b_from_a_ff = $&scaled"
let scaled = t_ab * 1e15
echo "test_a_from_b_ff = $&scaled"
let scaled = t_tops * 1e15
echo "test_tops_ff = $&scaled"
let ratio = t_cb / t_ca
let error = abs(ratio / 4 - 1) * 100
let coupling = 100 * max(max(t_ab, t_ba), t_tops) / min(t_ca, t_cb)
echo "test_ratio = $&ratio"
echo "test_coupling_pct = $&coupling"
echo "ratio_error_pct = $&error"

* Integrator array
let scaled = i_ca * 1e15
echo "integ_a_ff = $&scaled"
let scaled = i_cb * 1e15
echo "integ_b_ff = $&scaled"
let scaled = i_ba * 1e15
echo "integ_b_from_a_ff = $&scaled"
let scaled = i_ab * 1e15
echo "integ_a_from_b_ff = $&scaled"
let scaled = i_tops * 1e15
echo "integ_tops_ff = $&scaled"
let ratio = i_cb / i_ca
let error = abs(ratio / 4 - 1) * 100
let coupling = 100 * max(max(i_ab, i_ba), i_tops) / min(i_ca, i_cb)
echo "integ_ratio = $&ratio"
echo "integ_coupling_pct = $&coupling"
echo "ratio_error_pct = $&error"

* Miller capacitor array against eight kit units
let scaled = c_c * 1e15
echo "cc_ff = $&scaled"
let scaled = c_unit * 1e15
echo "cc_unit_ff = $&scaled"
let ratio = c_c / c_unit
let error = abs(ratio / 8 - 1) * 100
echo "cc_ratio = $&ratio"
echo "ratio_error_pct = $&error"
.endc
.end
