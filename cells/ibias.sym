v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VSTORE dir=inout}
L 7 -80 -40 -60 -40 {}
T {VSTORE} -55 -45 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VSS dir=inout}
L 7 -80 -20 -60 -20 {}
T {VSS} -55 -25 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=PBIAS dir=out}
L 7 -80 0 -60 0 {}
T {PBIAS} -55 -5 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=NBIAS dir=out}
L 7 -80 20 -60 20 {}
T {NBIAS} -55 15 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=BIAS_OK dir=out}
L 7 -80 40 -60 40 {}
T {BIAS_OK} -55 35 0 0 0.15 0.15 {}
T {@symname} -30 55 0 0 0.2 0.2 {}
T {@name} 0 -95 0 0 0.2 0.2 {}
