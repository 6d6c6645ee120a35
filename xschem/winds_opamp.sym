v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 -60 80 {}
L 4 -60 -80 80 0 {}
L 4 -60 80 80 0 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 80 0 100 0 {}
L 4 0 -80 0 -46 {}
L 4 0 46 0 80 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 -80 80 -60 80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=INP dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INN dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=TRIM0 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=TRIM1 dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=TRIM2 dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=TRIM3 dir=in}
T {+} -55 -50 0 0 0.25 0.25 {}
T {-} -55 -30 0 0 0.25 0.25 {}
T {INP} -100 -52 0 1 0.15 0.15 {}
T {INN} -100 -32 0 1 0.15 0.15 {}
T {TRIM0} -100 8 0 1 0.15 0.15 {}
T {TRIM1} -100 28 0 1 0.15 0.15 {}
T {TRIM2} -100 48 0 1 0.15 0.15 {}
T {TRIM3} -100 68 0 1 0.15 0.15 {}
T {OUT} 85 -15 0 0 0.15 0.15 {}
T {VDD} 5 -80 0 0 0.15 0.15 {}
T {VSS} 5 68 0 0 0.15 0.15 {}
T {@symname} -40 -6 0 0 0.2 0.2 {}
T {@name} 30 -60 0 0 0.2 0.2 {}
