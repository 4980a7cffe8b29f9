v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {----------------------------------------
switch.sym  load switch from storage to electrode
----------------------------------------} -60 -140 0 0 0.12 0.12 {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=VSTORE dir=inout}
L 7 -80 -30 -60 -30 {}
T {VSTORE} -55 -35 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=VSS dir=inout}
L 7 -80 -10 -60 -10 {}
T {VSS} -55 -15 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=GATE dir=in}
L 7 -80 10 -60 10 {}
T {GATE} -55 5 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=VLOAD dir=inout}
L 7 -80 30 -60 30 {}
T {VLOAD} -55 25 0 0 0.15 0.15 {}
T {@symname} -30 35 0 0 0.2 0.2 {}
T {@name} 0 -75 0 0 0.2 0.2 {}
