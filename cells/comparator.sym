v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {------------------------------------------------
comparator.sym  hysteretic wake comparator
------------------------------------------------} -60 -170 0 0 0.15 0.15 {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=VSTORE dir=inout}
L 7 -80 -80 -60 -80 {}
T {VSTORE} -55 -85 0 0 0.15 0.15 {}
B 5 -82.5 -57.5 -77.5 -52.5 {name=VSS dir=inout}
L 7 -80 -55 -60 -55 {}
T {VSS} -55 -60 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=HALF dir=in}
L 7 -80 -30 -60 -30 {}
T {HALF} -55 -35 0 0 0.15 0.15 {}
B 5 -82.5 -7.5 -77.5 -2.5 {name=VREF dir=in}
L 7 -80 -5 -60 -5 {}
T {VREF} -55 -10 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=AWAKE dir=in}
L 7 -80 20 -60 20 {}
T {AWAKE} -55 15 0 0 0.15 0.15 {}
B 5 -82.5 42.5 -77.5 47.5 {name=PBIAS dir=in}
L 7 -80 45 -60 45 {}
T {PBIAS} -55 40 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=NBIAS dir=in}
L 7 -80 70 -60 70 {}
T {NBIAS} -55 65 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=TRIP dir=out}
L 7 60 0 80 0 {}
T {TRIP} 25 -5 0 0 0.15 0.15 {}
B 5 -52.5 117.5 -47.5 122.5 {name=TOP dir=inout}
L 7 -50 100 -50 120 {}
T {TOP} -55 95 3 0 0.15 0.15 {}
B 5 -32.5 117.5 -27.5 122.5 {name=TAP dir=inout}
L 7 -30 100 -30 120 {}
T {TAP} -35 95 3 0 0.15 0.15 {}
B 5 -12.5 117.5 -7.5 122.5 {name=N2 dir=inout}
L 7 -10 100 -10 120 {}
T {N2} -15 95 3 0 0.15 0.15 {}
B 5 7.5 117.5 12.5 122.5 {name=N3 dir=inout}
L 7 10 100 10 120 {}
T {N3} 5 95 3 0 0.15 0.15 {}
B 5 27.5 117.5 32.5 122.5 {name=N4 dir=inout}
L 7 30 100 30 120 {}
T {N4} 25 95 3 0 0.15 0.15 {}
B 5 47.5 117.5 52.5 122.5 {name=N5 dir=inout}
L 7 50 100 50 120 {}
T {N5} 45 95 3 0 0.15 0.15 {}
T {@symname} -30 60 0 0 0.2 0.2 {}
T {@name} 0 -115 0 0 0.2 0.2 {}
