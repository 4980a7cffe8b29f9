v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {------------------------------------------------------------
switch.sch  load switch from storage to electrode
------------------------------------------------------------} -240 -360 0 0 0.3 0.3 {}
N -200 -200 20 -200 {lab=VSTORE}
N 20 -200 400 -200 {lab=VSTORE}
N -200 200 -100 200 {lab=VSS}
N -100 200 200 200 {lab=VSS}
N 200 200 400 200 {lab=VSS}
N 20 -200 20 -30 {lab=VSTORE}
N 20 -30 20 0 {lab=VSTORE}
N -200 0 -100 0 {lab=GATE}
N -100 0 -20 0 {lab=GATE}
N -100 60 -100 200 {lab=VSS}
N 20 30 20 100 {lab=VLOAD}
N 20 100 200 100 {lab=VLOAD}
N 200 100 400 100 {lab=VLOAD}
N 200 160 200 200 {lab=VSS}
C {iopin.sym} -200 -200 0 1 {name=p1 lab=VSTORE}
C {iopin.sym} -200 200 0 1 {name=p2 lab=VSS}
C {ipin.sym} -200 0 0 0 {name=p3 lab=GATE}
C {iopin.sym} 400 100 0 0 {name=p4 lab=VLOAD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.3u w=190u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L at the Ron and leakage knee
40 fingers of 4.75 um
190 um for 39 Ohm at 0.9 V, ss 0 C} 110 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -100 30 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
T {gate bus along the array} -180 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 130 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
T {load strap} 260 130 0 0 0.2 0.2 {}
