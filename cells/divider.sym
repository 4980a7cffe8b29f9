v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {------------------------------------------------
divider.sym  storage halving divider
------------------------------------------------} -60 -130 0 0 0.15 0.15 {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=VSTORE dir=inout}
L 7 -80 -30 -60 -30 {}
T {VSTORE} -55 -35 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VSS dir=inout}
L 7 -80 0 -60 0 {}
T {VSS} -55 -5 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=HALF dir=out}
L 7 60 0 80 0 {}
T {HALF} 25 -5 0 0 0.15 0.15 {}
T {@symname} -30 35 0 0 0.2 0.2 {}
T {@name} 0 -75 0 0 0.2 0.2 {}
