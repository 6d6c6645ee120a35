v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -60 0 -30 {lab=top}
N 0 30 0 60 {lab=GND}
N 100 -60 100 -30 {lab=top}
N 100 30 100 60 {lab=GND}
N 200 -60 200 -30 {lab=half}
N 200 30 200 60 {lab=GND}
C {tiny_nosuch.sym} 0 0 0 0 {name=xdut}
C {devices/vsource.sym} 100 0 0 0 {name=Vdd value=CACE\{vdd\}}
C {devices/vsource.sym} 200 0 0 0 {name=Vhalf value="CACE[CACE\{vdd\} / 2]"}
C {devices/gnd.sym} 0 60 0 0 {name=l1 lab=GND}
C {devices/gnd.sym} 100 60 0 0 {name=l2 lab=GND}
C {devices/gnd.sym} 200 60 0 0 {name=l3 lab=GND}
C {devices/lab_pin.sym} 0 -60 0 0 {name=l4 lab=top}
C {devices/lab_pin.sym} 100 -60 0 0 {name=l5 lab=top}
C {devices/lab_pin.sym} 200 -60 0 0 {name=l6 lab=half}
C {devices/code_shown.sym} 300 -100 0 0 {name=cace only_toplevel=false value="* resistance of the tiny cell at vdd
.include CACE\{DUT_path\}
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/ngspice/models/cornerRES.lib res_typ
.temp CACE\{temperature\}
.control
op
let vhalf = v(half)
let r = v(top) / -i(vdd)
print vhalf
print r
.endc
"}
