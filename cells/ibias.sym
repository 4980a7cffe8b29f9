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
B 5 -82.5 -52.5 -77.5 -47.5 {name=VSTORE dir=inout}
L 7 -80 -50 -60 -50 {}
T {VSTORE} -55 -55 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=VSS dir=inout}
L 7 -80 -30 -60 -30 {}
T {VSS} -55 -35 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=PBIAS dir=out}
L 7 -80 -10 -60 -10 {}
T {PBIAS} -55 -15 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=NBIAS dir=out}
L 7 -80 10 -60 10 {}
T {NBIAS} -55 5 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=BIAS_OK dir=out}
L 7 -80 30 -60 30 {}
T {BIAS_OK} -55 25 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=RESET dir=out}
L 7 -80 50 -60 50 {}
T {RESET} -55 45 0 0 0.15 0.15 {}
T {@symname} -30 55 0 0 0.2 0.2 {}
T {@name} 0 -95 0 0 0.2 0.2 {}
