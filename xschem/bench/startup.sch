v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {startup: VDD ramps from 0 in tramp, bias current 20 us later against the operating point} -300 -300 0 0 0.4 0.4 {}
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
C {devices/vsource.sym} -400 0 0 0 {name=Vdd value="dc CACE\{vdd\} pwl(0 0 CACE\{tramp\} CACE\{vdd\})" savecurrent=false}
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
C {devices/code_shown.sym} 500 -200 0 0 {name=measure only_toplevel=false value="* startup: bias current of winds_opamp 20 us after a VDD ramp from 0

* The node ramp carries the ramp time in volts, because the control
* section cannot read a parameter. TRIM3 follows VDD, so the code is 8.
.control
set num_threads=1

* Keep the operating point's current in the constants plot, which every later
* plot sees, so that it keeps all its digits
setplot const
let idd_op_ua = 0
op
let idd_op_ua = -i(vdd)*1e6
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
.endc
"}
