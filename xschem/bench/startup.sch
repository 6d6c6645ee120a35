v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {startup: bias current 20 us after a VDD ramp from 0 and after a release from zero current, against the operating point} -300 -300 0 0 0.4 0.4 {}
T {The supply current stands for the bias current, because every branch mirrors the bias} -300 -260 0 0 0.3 0.3 {}
C {winds_opamp.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 0 -80 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 80 0 1 {name=l2 lab=0}
C {devices/lab_pin.sym} -80 -40 0 0 {name=l3 lab=inp}
C {devices/lab_pin.sym} -80 -20 0 0 {name=l4 lab=inn}
C {devices/lab_pin.sym} 100 0 0 1 {name=l5 lab=out}
C {devices/lab_pin.sym} -80 20 0 0 {name=l6 lab=0}
C {devices/lab_pin.sym} -80 40 0 0 {name=l7 lab=0}
C {devices/lab_pin.sym} -80 60 0 0 {name=l8 lab=0}
C {devices/lab_pin.sym} -80 80 0 0 {name=l9 lab=vdd}
C {devices/vsource.sym} -400 0 0 0 {name=Vdd value="dc CACE\{vdd\} pwl(0 \{release*vdd\} CACE\{tramp\} CACE\{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -400 -30 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} -400 30 0 0 {name=l11 lab=0}
C {devices/vcvs.sym} -300 0 0 0 {name=Ecm value=0.5}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l12 lab=inp}
C {devices/lab_pin.sym} -300 30 0 0 {name=l13 lab=0}
C {devices/lab_pin.sym} -340 -20 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} -340 20 0 0 {name=l15 lab=0}
C {devices/vsource.sym} 200 100 0 0 {name=Vfeedback value=0 savecurrent=false}
C {devices/lab_pin.sym} 200 70 0 1 {name=l16 lab=inn}
C {devices/lab_pin.sym} 200 130 0 1 {name=l17 lab=out}
C {devices/capa.sym} 300 100 0 0 {name=Cload value=CACE\{cload\} m=1}
C {devices/lab_pin.sym} 300 70 0 1 {name=l18 lab=out}
C {devices/lab_pin.sym} 300 130 0 1 {name=l19 lab=0}
C {devices/vsource.sym} -400 200 0 0 {name=Vramp value=CACE\{tramp\} savecurrent=false}
C {devices/lab_pin.sym} -400 170 0 0 {name=l20 lab=ramp}
C {devices/lab_pin.sym} -400 230 0 0 {name=l21 lab=0}
C {devices/res.sym} -300 200 0 0 {name=Rramp value=1k m=1}
C {devices/lab_pin.sym} -300 170 0 0 {name=l22 lab=ramp}
C {devices/lab_pin.sym} -300 230 0 0 {name=l23 lab=0}
C {devices/code_shown.sym} 500 -200 0 0 {name=measure only_toplevel=false value="* startup: bias current of winds_opamp after a VDD ramp and after a release

* The node ramp carries the ramp time in volts, because the control
* section cannot read a parameter. TRIM3 follows VDD, so the code is 8.

* Hold the loop off at t = 0 of the release case
*
* With release=1, VDD starts at full value and the gates p1, p2 and nb start
* at their zero-current levels. With release=0 every value is 0 V, where the
* ramp from 0 puts these nodes anyway. Node x is left to the initial operating
* point, because the copy of the planted fault startup_cut has no node x.
.param release=0
.ic v(xdut.p1)=\{release*vdd\} v(xdut.p2)=\{release*vdd\} v(xdut.nb)=0
.control
set num_threads=1

* Keep the operating point's current in the constants plot, which every later
* plot sees, so that it keeps all its digits
setplot const
let idd_op_ua = 0
op
let idd_op_ua = -i(vdd)*1e6

* Ramp VDD from 0
let settle_time = v(ramp) + 20u
let stop_time = v(ramp) + 21u
set settle_time = $&settle_time
set stop_time = $&stop_time
tran 10n $stop_time
meas tran idd_settled find i(vdd) at=$settle_time
let idd_settled_ua = -idd_settled*1e6
let settle_error_pct = abs(idd_settled_ua/idd_op_ua - 1)*100
echo \\"idd_op_ua = $&idd_op_ua\\"
echo \\"idd_settled_ua = $&idd_settled_ua\\"
echo \\"settle_error_pct = $&settle_error_pct\\"

* Release the loop at full VDD
*
* Gear integration is set after reset, which clears the options. With the
* trapezoidal rule, the jump at the release left the supply current 0.4% to
* 0.6% off 20 us later at tt, by an amount that changed with the time step.
alterparam release=1
reset
option method=gear
tran 10n 21u

* Stop unless the loop was held off at the release
*
* ngspice only warns about an initial condition on a missing node and then
* releases the loop from wherever its operating point lands.
meas tran idd_held find i(vdd) at=0
let idd_held_ua = -idd_held*1e6
if idd_held_ua > 0.01*idd_op_ua
  echo \\"Error: startup: the supply current is $&idd_held_ua uA at the release, so the loop was not held off\\"
  set noaskquit
  quit 1
end
echo \\"idd_held_ua = $&idd_held_ua\\"

* Measure the release
meas tran idd_release find i(vdd) at=20u
let idd_release_ua = -idd_release*1e6
let release_error_pct = abs(idd_release_ua/idd_op_ua - 1)*100
echo \\"idd_release_ua = $&idd_release_ua\\"
echo \\"release_error_pct = $&release_error_pct\\"

* Print the release error as settle_error_pct too, so that the row judges it
echo \\"settle_error_pct = $&release_error_pct\\"
.endc
"}
