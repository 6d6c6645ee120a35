* mirror_current: ratio error of the test mirrors against output current

* Each mirror is swept on its own by its reference current, in steps of a
* fraction of its design current, while the others stay at theirs. A
* unity-gain source holds each output drain at its reference's drain voltage.
Vdd vdd 0 {vdd}
Vss vss 0 0
Xbase nref nout pref pout vdd vss winds_mirror_test
Xcurrent mref mout vss vss winds_mirror_current_test

* NMOS 1:4 at 39 uA, swept in steps of 9.75 uA
Inref vdd nsense 39u
Vnref nsense nref 0
Enout nhold 0 nref 0 1
Vnout nhold nout 0

* PMOS 1:2 at 19.5 uA, swept in steps of 4.875 uA
Ipref psense 0 19.5u
Vpref pref psense 0
Epout phold 0 pref 0 1
Vpout pout phold 0

* NMOS 1:8 at 751 uA, swept in steps of 23.46875 uA
Imref vdd msense 751u
Vmref msense mref 0
Emout mhold 0 mref 0 1
Vmout mhold mout 0

.control
set num_threads=1

* Sweep each mirror, print the error at every power of two of the step, then
* interpolate the output current at which it reaches 1%
foreach which 1 2 3
  if $which = 1
    dc inref 9.75u 2.496m 9.75u
    let iout = abs(i(vnout)) * 1000
    let err = abs(i(vnout) / (4 * i(vnref)) - 1) * 100
    set name = nm
  end
  if $which = 2
    dc ipref 4.875u 1.248m 4.875u
    let iout = abs(i(vpout)) * 1000
    let err = abs(i(vpout) / (2 * i(vpref)) - 1) * 100
    set name = pm
  end
  if $which = 3
    dc imref 23.46875u 3.004m 23.46875u
    let iout = abs(i(vmout)) * 1000
    let err = abs(i(vmout) / (8 * i(vmref)) - 1) * 100
    set name = m
  end

  let step = 1
  while step <= length(err)
    let at = iout[step - 1]
    let value = err[step - 1]
    echo "{$name}_iout_ma = $&at"
    echo "{$name}_error_pct = $&value"
    let step = step * 2
  end

  let last = length(err) - 1
  let top = iout[last]
  let most = vecmax(err)
  echo "{$name}_swept_ma = $&top"
  echo "{$name}_max_error_pct = $&most"
  let found = 0
  let k = 1
  while k <= last
    if found = 0
      if err[k] >= 1
        let a = err[k - 1]
        let b = err[k]
        let cross = iout[k - 1] + (1 - a) * (iout[k] - iout[k - 1]) / (b - a)
        let found = 1
      end
    end
    let k = k + 1
  end
  echo "{$name}_one_pct_reached = $&found"
  if found = 1
    echo "{$name}_one_pct_ma = $&cross"
  end
end
.endc
.end
