v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -30 20 -30 {}
L 4 -20 30 20 30 {}
L 4 -20 -30 -20 30 {}
L 4 20 -30 20 30 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=TOP dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=BOT dir=inout}
T {@symname} -15 -5 0 0 0.2 0.2 {}
T {@name} 25 -5 0 0 0.2 0.2 {}
