* caparray: capacitance ratio error of the winds_caparray_test groups

* Each top plate sits at the common mode of half the supply through a source
* that reads its current, as on an integrator's virtual ground. One bottom
* plate is driven at a time, so a top plate's current holds its own
* capacitance and any coupling from the other group's bottom plate.
Vss vss 0 0
Xdut a_top a_bot b_top b_bot vss winds_caparray_test
Vat a_top 0 dc {vdd/2}
Vbt b_top 0 dc {vdd/2}
Vab a_bot 0 dc {vdd/2} ac 1
Vbb b_bot 0 dc {vdd/2} ac 0

.control
set num_threads=1
let omega = 2 * pi * 1e6

* Drive group A
ac lin 1 1meg 1meg
let ca = mag(i(vat)) / omega
let cba = mag(i(vbt)) / omega
set ca = "$&ca"
let scaled = ca * 1e15
echo "a_ff = $&scaled"
let scaled = cba * 1e15
echo "b_from_a_ff = $&scaled"

* Drive group B
alter @vab[acmag] = 0
alter @vbb[acmag] = 1
ac lin 1 1meg 1meg
let cb = mag(i(vbt)) / omega
let cab = mag(i(vat)) / omega
let scaled = cb * 1e15
echo "b_ff = $&scaled"
let scaled = cab * 1e15
echo "a_from_b_ff = $&scaled"

* Ratio against the drawn 1:4
let ratio = cb / $ca
let error = abs(ratio / 4 - 1) * 100
echo "ratio = $&ratio"
echo "ratio_error_pct = $&error"
.endc
.end
