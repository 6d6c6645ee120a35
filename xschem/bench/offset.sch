v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {offset: input offset of winds_opamp in unity gain at code 8, untrimmed} -300 -300 0 0 0.4 0.4 {}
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
C {devices/vsource.sym} -400 0 0 0 {name=Vdd value=CACE\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -400 -30 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} -400 30 0 0 {name=l11 lab=0}
C {devices/vsource.sym} -300 0 0 0 {name=Vcm value="CACE[CACE\{vdd\} / 2]" savecurrent=false}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l12 lab=inp}
C {devices/lab_pin.sym} -300 30 0 0 {name=l13 lab=0}
C {devices/vsource.sym} 200 100 0 0 {name=Vfeedback value=0 savecurrent=false}
C {devices/lab_pin.sym} 200 70 0 1 {name=l14 lab=inn}
C {devices/lab_pin.sym} 200 130 0 1 {name=l15 lab=out}
C {devices/capa.sym} 300 100 0 0 {name=Cload value=CACE\{cload\} m=1}
C {devices/lab_pin.sym} 300 70 0 1 {name=l16 lab=out}
C {devices/lab_pin.sym} 300 130 0 1 {name=l17 lab=0}
C {devices/code_shown.sym} 500 -200 0 0 {name=measure only_toplevel=false value="* offset: input offset of winds_opamp in unity gain at code 8

.control
set num_threads=1
op
let vos_mv = (v(out) - v(inp))*1000
echo \\"vos_mv = $&vos_mv\\"
.endc
"}
