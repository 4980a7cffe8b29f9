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
divider.sch  storage halving divider
------------------------------------------------------------} -500 -460 0 0 0.3 0.3 {}
T {wire loads} -400 -380 0 0 0.25 0.25 {}
T {four identical diodes
each body on its own source} -80 -380 0 0 0.25 0.25 {}
T {step balance
top plates on HALF} 460 -380 0 0 0.25 0.25 {}
N -500 -300 20 -300 {lab=VSTORE}
N 20 -300 520 -300 {lab=VSTORE}
N 520 -300 700 -300 {lab=VSTORE}
N -500 300 -360 300 {lab=VSS}
N -360 300 -250 300 {lab=VSS}
N -250 300 -140 300 {lab=VSS}
N -140 300 20 300 {lab=VSS}
N 20 300 520 300 {lab=VSS}
N 520 300 700 300 {lab=VSS}
N 20 -300 20 -230 {lab=VSTORE}
N 20 -230 20 -200 {lab=VSTORE}
N -20 -200 -20 -140 {lab=UPPER}
N -20 -140 20 -140 {lab=UPPER}
N 20 -170 20 -140 {lab=UPPER}
N 20 -140 20 -110 {lab=UPPER}
N 20 -110 20 -80 {lab=UPPER}
N -20 -80 -20 -20 {lab=HALF}
N -20 -20 20 -20 {lab=HALF}
N 20 -50 20 -20 {lab=HALF}
N 20 -20 20 10 {lab=HALF}
N 20 10 20 40 {lab=HALF}
N -20 40 -20 100 {lab=LOWER}
N -20 100 20 100 {lab=LOWER}
N 20 70 20 100 {lab=LOWER}
N 20 100 20 130 {lab=LOWER}
N 20 130 20 160 {lab=LOWER}
N -20 160 -20 220 {lab=VSS}
N -20 220 20 220 {lab=VSS}
N 20 190 20 220 {lab=VSS}
N 20 220 20 300 {lab=VSS}
N -360 -140 -20 -140 {lab=UPPER}
N -250 -20 -20 -20 {lab=HALF}
N -140 100 -20 100 {lab=LOWER}
N -360 -80 -360 300 {lab=VSS}
N -250 40 -250 300 {lab=VSS}
N -140 160 -140 300 {lab=VSS}
N 20 -20 520 -20 {lab=HALF}
N 520 -20 700 -20 {lab=HALF}
N 520 -300 520 -140 {lab=VSTORE}
N 520 -80 520 -20 {lab=HALF}
N 520 -20 520 40 {lab=HALF}
N 520 100 520 300 {lab=VSS}
C {iopin.sym} -500 -300 0 1 {name=p1 lab=VSTORE}
C {iopin.sym} -500 300 0 1 {name=p2 lab=VSS}
C {opin.sym} 700 -20 0 0 {name=p3 lab=HALF}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=75u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W/L 1/150 keeps 2 nA
at ff 70 C} 100 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=M2 l=75u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copy of M1} 100 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 40 0 0 {name=M3 l=75u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copy of M1} 100 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=M4 l=75u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copy of M1} 100 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 -110 2 0 {name=C1 model=cap_cmim w=10u l=14.3u m=1 spiceprefix=X}
T {upper arm, C2 plus
about 60 fF of HALF load} 560 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 70 0 0 {name=C2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
T {lower arm} 610 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -250 10 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
T {HALF strap} -240 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -360 -110 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -140 130 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_wire.sym} -200 -140 0 0 {name=l1 lab=UPPER}
C {lab_wire.sym} -80 100 0 0 {name=l2 lab=LOWER}
