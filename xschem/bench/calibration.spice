* Bias trim calibration

* Keep the target and the results in the constants plot
*
* Vectors of the const plot are found from every plot, so the bench can print
* them after its own analyses.
setplot const
let cal_target = 25e6
let cal_r0 = 8
let cal_power = 0.68
let cal_gbw8 = -1
let cal_fine = -1

* Find the crossing at code 8
*
* The meas result line goes to /dev/null because every name = number line in
* the log belongs to the bench. A failed meas leaves cal_gbw8 at -1.
ac dec 100 1k 1g
set cal_coarse_plot = "$curplot"
let cal_loop = db(-v(out)/v(inn))
meas ac cal_gbw8 when cal_loop=0 fall=1 > /dev/null

* Refine it over 2% around the first estimate
*
* meas interpolates linearly in frequency and keeps seven digits, so the
* decade sweep alone reads about 5e-5 high. The narrow sweep brings the error
* to the kept digits. Raised to 1/cal_power, those digits still leave the
* computed code about 2e-5 of a step uncertain, so a part that lies exactly on
* a half step may round either way.
setplot const
if cal_gbw8 > 0
  let cal_low = 0.99*cal_gbw8
  let cal_high = 1.01*cal_gbw8
  ac lin 201 $&cal_low $&cal_high
  set cal_fine_plot = "$curplot"
  let cal_loop = db(-v(out)/v(inn))
  meas ac cal_fine when cal_loop=0 fall=1 > /dev/null
  setplot const
  let cal_gbw8 = cal_fine
end

* Stop on a missing crossing
*
* NaN fails every comparison, so the value is accepted only when it lies
* inside the sweep. The run then quits, so no figure follows the error.
let cal_valid = 0
if cal_gbw8 > 0
  if cal_gbw8 < 1e9
    let cal_valid = 1
  end
end
if cal_valid < 1
  echo "Error: calibration: the loop gain does not cross 0 dB between 1 kHz and 1 GHz at code 8"
  set noaskquit
  quit 1
end

* Compute, round and clamp the code
*
* GBW follows R(code) to the power -cal_power, not -1, because the input
* pair sits in moderate inversion and the nulling zero lifts the crossing.
* The drawn ratio R(code)/R(8) = (8 + code)/16 is therefore raised to
* 1/cal_power, the exponent that the sixteen codes give at the corners.
let cal_computed = (cal_r0 + 8)*(cal_gbw8/cal_target)^(1/cal_power) - cal_r0
let cal_code = floor(cal_computed + 0.5)
if cal_code < 0
  let cal_code = 0
end
if cal_code > 15
  let cal_code = 15
end

* Apply it and drop the calibration sweeps
alterparam code = $&cal_code
reset
destroy $cal_coarse_plot $cal_fine_plot
unset cal_coarse_plot cal_fine_plot
