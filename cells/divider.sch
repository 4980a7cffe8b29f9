v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {------------------------------------------------
divider.sch  storage halving divider
------------------------------------------------} -420 -360 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VSTORE}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {opin.sym} -350 -140 0 0 {name=p3 lab=HALF}
T {four identical diodes, each body on its own source} -20 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=75u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W/L 1/150 keeps 2 nA at ff 70 C} 60 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=VSTORE}
C {lab_pin.sym} 20 -60 0 1 {name=l2 lab=VSTORE}
C {lab_pin.sym} -20 -60 0 0 {name=l3 lab=UPPER}
C {lab_pin.sym} 20 -30 0 1 {name=l4 lab=UPPER}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=M2 l=75u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copy of M1} 60 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=UPPER}
C {lab_pin.sym} 20 60 0 1 {name=l6 lab=UPPER}
C {lab_pin.sym} -20 60 0 0 {name=l7 lab=HALF}
C {lab_pin.sym} 20 90 0 1 {name=l8 lab=HALF}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 180 0 0 {name=M3 l=75u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copy of M1} 60 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 150 0 1 {name=l9 lab=HALF}
C {lab_pin.sym} 20 180 0 1 {name=l10 lab=HALF}
C {lab_pin.sym} -20 180 0 0 {name=l11 lab=LOWER}
C {lab_pin.sym} 20 210 0 1 {name=l12 lab=LOWER}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M4 l=75u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copy of M1} 60 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 1 {name=l13 lab=LOWER}
C {lab_pin.sym} 20 300 0 1 {name=l14 lab=LOWER}
C {lab_pin.sym} -20 300 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 330 0 1 {name=l16 lab=VSS}
T {step balance, top plates on HALF} 300 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 320 -60 0 0 {name=C1 model=cap_cmim w=10u l=14.3u m=1 spiceprefix=X}
T {upper arm, C2 plus about 60 fF of HALF load} 340 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -90 0 1 {name=l17 lab=HALF}
C {lab_pin.sym} 320 -30 0 1 {name=l18 lab=VSTORE}
C {sg13g2_pr/cap_cmim.sym} 320 60 0 0 {name=C2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
T {lower arm} 340 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 30 0 1 {name=l19 lab=HALF}
C {lab_pin.sym} 320 90 0 1 {name=l20 lab=VSS}
T {wire loads} 300 160 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 320 240 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
T {HALF strap} 340 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 210 0 1 {name=l21 lab=HALF}
C {lab_pin.sym} 320 270 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 240 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 480 210 0 1 {name=l23 lab=UPPER}
C {lab_pin.sym} 480 270 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 640 240 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 640 210 0 1 {name=l25 lab=LOWER}
C {lab_pin.sym} 640 270 0 1 {name=l26 lab=VSS}
