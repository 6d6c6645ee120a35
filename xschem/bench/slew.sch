v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {slew: 1 V step in unity gain into the load, trim code from the calibration} -300 -300 0 0 0.4 0.4 {}
T {The input source holds mid-supply for the calibration's operating point} -300 -260 0 0 0.3 0.3 {}
C {winds_opamp.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 0 -80 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 80 0 1 {name=l2 lab=0}
C {devices/lab_pin.sym} -80 -40 0 0 {name=l3 lab=inp}
C {devices/lab_pin.sym} -80 -20 0 0 {name=l4 lab=inn}
C {devices/lab_pin.sym} 100 0 0 1 {name=l5 lab=out}
C {devices/lab_pin.sym} -80 20 0 0 {name=l6 lab=trim0}
C {devices/lab_pin.sym} -80 40 0 0 {name=l7 lab=trim1}
C {devices/lab_pin.sym} -80 60 0 0 {name=l8 lab=trim2}
C {devices/lab_pin.sym} -80 80 0 0 {name=l9 lab=trim3}
C {devices/vsource.sym} -400 0 0 0 {name=Vdd value=CACE\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -400 -30 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} -400 30 0 0 {name=l11 lab=0}
C {devices/vsource.sym} -300 0 0 0 {name=Vin value="dc CACE[CACE\{vdd\} / 2] pulse(CACE[CACE\{vdd\} / 2 - 0.5] CACE[CACE\{vdd\} / 2 + 0.5] 0.5u 1n 1n 1u 2u)" savecurrent=false}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l12 lab=inp}
C {devices/lab_pin.sym} -300 30 0 0 {name=l13 lab=0}
C {devices/vsource.sym} 200 100 0 0 {name=Vprobe value="dc 0 ac 1" savecurrent=false}
C {devices/lab_pin.sym} 200 70 0 1 {name=l14 lab=inn}
C {devices/lab_pin.sym} 200 130 0 1 {name=l15 lab=out}
C {devices/capa.sym} 300 100 0 0 {name=Cload value=CACE\{cload\} m=1}
C {devices/lab_pin.sym} 300 70 0 1 {name=l16 lab=out}
C {devices/lab_pin.sym} 300 130 0 1 {name=l17 lab=0}
C {devices/vsource.sym} -400 200 0 0 {name=Vtrim0 value=\{vdd*b0\} savecurrent=false}
C {devices/lab_pin.sym} -400 170 0 0 {name=l18 lab=trim0}
C {devices/lab_pin.sym} -400 230 0 0 {name=l19 lab=0}
C {devices/vsource.sym} -300 200 0 0 {name=Vtrim1 value=\{vdd*b1\} savecurrent=false}
C {devices/lab_pin.sym} -300 170 0 0 {name=l20 lab=trim1}
C {devices/lab_pin.sym} -300 230 0 0 {name=l21 lab=0}
C {devices/vsource.sym} -200 200 0 0 {name=Vtrim2 value=\{vdd*b2\} savecurrent=false}
C {devices/lab_pin.sym} -200 170 0 0 {name=l22 lab=trim2}
C {devices/lab_pin.sym} -200 230 0 0 {name=l23 lab=0}
C {devices/vsource.sym} -100 200 0 0 {name=Vtrim3 value=\{vdd*b3\} savecurrent=false}
C {devices/lab_pin.sym} -100 170 0 0 {name=l24 lab=trim3}
C {devices/lab_pin.sym} -100 230 0 0 {name=l25 lab=0}
C {devices/code_shown.sym} 500 -200 0 0 {name=measure only_toplevel=false value="* slew: 1 V step of winds_opamp in unity gain

* trim code and its bits, set by the calibration
.param code=8
.param b0=\{code-2*floor(code/2)\} b1=\{floor(code/2)-2*floor(code/4)\} b2=\{floor(code/4)-2*floor(code/8)\} b3=\{floor(code/8)\}
.control
set num_threads=1
.include $ROOT/xschem/bench/calibration.spice

* Edges are timed between 20% and 80% of the step, 0.3 V either side of mid-supply
op
let edge_low = v(vdd)/2 - 0.3
let edge_high = v(vdd)/2 + 0.3
set edge_low = $&edge_low
set edge_high = $&edge_high
tran 0.1n 2.5u
meas tran rise_start when v(out)=$edge_low rise=1
meas tran rise_end when v(out)=$edge_high rise=1
meas tran fall_start when v(out)=$edge_high fall=1
meas tran fall_end when v(out)=$edge_low fall=1
let sr_rise_vus = 0.6/(rise_end - rise_start)/1e6
let sr_fall_vus = 0.6/(fall_end - fall_start)/1e6
let sr_vus = sr_rise_vus
if sr_fall_vus < sr_rise_vus
  let sr_vus = sr_fall_vus
end
let trim_code = cal_code
echo \\"sr_rise_vus = $&sr_rise_vus\\"
echo \\"sr_fall_vus = $&sr_fall_vus\\"
echo \\"sr_vus = $&sr_vus\\"
echo \\"trim_code = $&trim_code\\"
.endc
"}
