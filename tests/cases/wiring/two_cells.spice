* Capacitors in two subcircuits, whose net names are local to each
.subckt inner A B
C1 A B 1f
.ends inner
.subckt outer A B
X1 A B inner
C1 A B 2f
.ends outer
