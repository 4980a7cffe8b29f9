v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {----------------------------------------
driver.sym  switch gate driver with enable interlock
----------------------------------------} -60 -140 0 0 0.12 0.12 {}
L 4 -60 -120 60 -120 {}
L 4 60 -120 60 120 {}
L 4 60 120 -60 120 {}
L 4 -60 120 -60 -120 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=VSTORE dir=inout}
L 7 -80 -90 -60 -90 {}
T {VSTORE} -55 -95 0 0 0.15 0.15 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=VSS dir=inout}
L 7 -80 -70 -60 -70 {}
T {VSS} -55 -75 0 0 0.15 0.15 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=TRIP dir=in}
L 7 -80 -50 -60 -50 {}
T {TRIP} -55 -55 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=EN dir=in}
L 7 -80 -30 -60 -30 {}
T {EN} -55 -35 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=BIAS_OK dir=in}
L 7 -80 -10 -60 -10 {}
T {BIAS_OK} -55 -15 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=RESET dir=in}
L 7 -80 10 -60 10 {}
T {RESET} -55 5 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=PBIAS dir=in}
L 7 -80 30 -60 30 {}
T {PBIAS} -55 25 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=GATE dir=out}
L 7 -80 50 -60 50 {}
T {GATE} -55 45 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=AWAKE dir=out}
L 7 -80 70 -60 70 {}
T {AWAKE} -55 65 0 0 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=ARM dir=out}
L 7 -80 90 -60 90 {}
T {ARM} -55 85 0 0 0.15 0.15 {}
T {@symname} -30 95 0 0 0.2 0.2 {}
T {@name} 0 -135 0 0 0.2 0.2 {}
