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
B 5 -82.5 -102.5 -77.5 -97.5 {name=VSTORE dir=inout}
L 7 -80 -100 -60 -100 {}
T {VSTORE} -55 -105 0 0 0.15 0.15 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=VSS dir=inout}
L 7 -80 -80 -60 -80 {}
T {VSS} -55 -85 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=PBIAS dir=in}
L 7 -80 -60 -60 -60 {}
T {PBIAS} -55 -65 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=NBIAS dir=in}
L 7 -80 -40 -60 -40 {}
T {NBIAS} -55 -45 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=TRIM3 dir=in}
L 7 -80 -20 -60 -20 {}
T {TRIM3} -55 -25 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=TRIM2 dir=in}
L 7 -80 0 -60 0 {}
T {TRIM2} -55 -5 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=TRIM1 dir=in}
L 7 -80 20 -60 20 {}
T {TRIM1} -55 15 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=TRIM0 dir=in}
L 7 -80 40 -60 40 {}
T {TRIM0} -55 35 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=VREF dir=out}
L 7 -80 60 -60 60 {}
T {VREF} -55 55 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=VREF0 dir=out}
L 7 -80 80 -60 80 {}
T {VREF0} -55 75 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=ARM dir=in}
L 7 -80 100 -60 100 {}
T {ARM} -55 95 0 0 0.15 0.15 {}
T {@symname} -30 105 0 0 0.2 0.2 {}
T {@name} 0 -145 0 0 0.2 0.2 {}
