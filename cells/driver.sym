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
L 4 -60 -90 60 -90 {}
L 4 60 -90 60 90 {}
L 4 60 90 -60 90 {}
L 4 -60 90 -60 -90 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VSTORE dir=inout}
L 7 -80 -60 -60 -60 {}
T {VSTORE} -55 -65 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VSS dir=inout}
L 7 -80 -40 -60 -40 {}
T {VSS} -55 -45 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=TRIP dir=in}
L 7 -80 -20 -60 -20 {}
T {TRIP} -55 -25 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=EN dir=in}
L 7 -80 0 -60 0 {}
T {EN} -55 -5 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=BIAS_OK dir=in}
L 7 -80 20 -60 20 {}
T {BIAS_OK} -55 15 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=GATE dir=out}
L 7 -80 40 -60 40 {}
T {GATE} -55 35 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=AWAKE dir=out}
L 7 -80 60 -60 60 {}
T {AWAKE} -55 55 0 0 0.15 0.15 {}
T {@symname} -30 65 0 0 0.2 0.2 {}
T {@name} 0 -105 0 0 0.2 0.2 {}
