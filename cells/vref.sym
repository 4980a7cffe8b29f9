v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -130 60 -130 {}
L 4 60 -130 60 130 {}
L 4 60 130 -60 130 {}
L 4 -60 130 -60 -130 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=VSTORE dir=inout}
L 7 -80 -90 -60 -90 {}
T {VSTORE} -55 -95 0 0 0.15 0.15 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=VSS dir=inout}
L 7 -80 -70 -60 -70 {}
T {VSS} -55 -75 0 0 0.15 0.15 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=PBIAS dir=in}
L 7 -80 -50 -60 -50 {}
T {PBIAS} -55 -55 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=NBIAS dir=in}
L 7 -80 -30 -60 -30 {}
T {NBIAS} -55 -35 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=TRIM3 dir=in}
L 7 -80 -10 -60 -10 {}
T {TRIM3} -55 -15 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=TRIM2 dir=in}
L 7 -80 10 -60 10 {}
T {TRIM2} -55 5 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=TRIM1 dir=in}
L 7 -80 30 -60 30 {}
T {TRIM1} -55 25 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=TRIM0 dir=in}
L 7 -80 50 -60 50 {}
T {TRIM0} -55 45 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=VREF dir=out}
L 7 -80 70 -60 70 {}
T {VREF} -55 65 0 0 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=VREF0 dir=out}
L 7 -80 90 -60 90 {}
T {VREF0} -55 85 0 0 0.15 0.15 {}
T {@symname} -30 105 0 0 0.2 0.2 {}
T {@name} 0 -145 0 0 0.2 0.2 {}
