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
clamp.sch  storage shunt clamp above 1.22 V
------------------------------------------------------------} -400 -560 0 0 0.3 0.3 {}
T {error amplifier} 60 -380 0 0 0.25 0.25 {}
T {shunt} 740 -380 0 0 0.25 0.25 {}
T {wire loads} 1300 -320 0 0 0.25 0.25 {}
T {M7 under the drive device makes the shunt nearly
linear above a few tens of nA. That keeps the loop
crossover with 500 pF under the DRIVE pole, and it
bounds the shunt near 1.3 uA when a stiff source
holds the store above the onset.} 740 220 0 0 0.2 0.2 {}

N -400 -400 -300 -400 {lab=VSTORE}
N -300 -400 -20 -400 {lab=VSTORE}
N -20 -400 300 -400 {lab=VSTORE}
N 300 -400 700 -400 {lab=VSTORE}
N 700 -400 1120 -400 {lab=VSTORE}
N 1120 -400 1820 -400 {lab=VSTORE}
N -400 400 140 400 {lab=VSS}
N 140 400 500 400 {lab=VSS}
N 500 400 700 400 {lab=VSS}
N 700 400 1120 400 {lab=VSS}
N 1120 400 1820 400 {lab=VSS}

N -400 -250 -300 -250 {lab=PBIAS}
N -300 -310 -300 -400 {lab=VSTORE}
N -400 -120 -60 -120 {lab=VREF0}
N -400 0 100 0 {lab=NBIAS}
N -400 100 360 100 {lab=HALF}
N 360 100 360 -120 {lab=HALF}
N 360 -120 340 -120 {lab=HALF}

N -20 -400 -20 -330 {lab=VSTORE}
N -20 -330 -20 -300 {lab=VSTORE}
N 300 -400 300 -330 {lab=VSTORE}
N 300 -330 300 -300 {lab=VSTORE}
N 20 -300 260 -300 {lab=MIRROR}
N 20 -300 20 -230 {lab=MIRROR}
N 20 -230 -20 -230 {lab=MIRROR}
N -20 -270 -20 -230 {lab=MIRROR}
N -20 -230 -20 -150 {lab=MIRROR}
N 300 -270 300 -210 {lab=DRIVE}
N 300 -210 300 -150 {lab=DRIVE}
N 300 -210 440 -210 {lab=DRIVE}
N 440 -210 440 -150 {lab=DRIVE}
N 440 -150 660 -150 {lab=DRIVE}
N -20 -120 50 -120 {lab=VSS}
N 300 -120 230 -120 {lab=VSS}
N -20 -90 -20 -60 {lab=TAIL}
N -20 -60 140 -60 {lab=TAIL}
N 140 -60 300 -60 {lab=TAIL}
N 300 -60 300 -90 {lab=TAIL}
N 140 -60 140 -30 {lab=TAIL}
N 140 0 140 30 {lab=VSS}
N 140 30 140 400 {lab=VSS}

N 700 -400 700 -330 {lab=VSTORE}
N 700 -330 700 -300 {lab=VSTORE}
N 700 -270 700 -180 {lab=SOURCE}
N 700 -150 770 -150 {lab=VSTORE}
N 700 -120 700 40 {lab=SINK}
N 700 40 700 70 {lab=SINK}
N 740 100 740 40 {lab=SINK}
N 740 40 700 40 {lab=SINK}
N 700 100 700 130 {lab=VSS}
N 700 130 700 400 {lab=VSS}
N 500 70 500 40 {lab=SINK}
N 500 40 700 40 {lab=SINK}
N 500 100 500 130 {lab=VSS}
N 500 130 500 400 {lab=VSS}
N 740 100 1080 100 {lab=SINK}
N 1120 70 1120 -400 {lab=VSTORE}
N 1120 100 1120 130 {lab=VSS}
N 1120 130 1120 400 {lab=VSS}

N 1300 -170 1300 -130 {lab=VSS}
N 1440 -170 1440 -130 {lab=VSS}
N 1580 -170 1580 -130 {lab=VSS}
N 1720 -170 1720 -130 {lab=VSS}
N 1300 -130 1440 -130 {lab=VSS}
N 1440 -130 1580 -130 {lab=VSS}
N 1580 -130 1720 -130 {lab=VSS}
N 1720 -130 1820 -130 {lab=VSS}
N 1300 160 1300 200 {lab=VSS}
N 1440 160 1440 200 {lab=VSS}
N 1580 160 1580 200 {lab=VSS}
N 1720 160 1720 200 {lab=VSS}
N 1300 200 1440 200 {lab=VSS}
N 1440 200 1580 200 {lab=VSS}
N 1580 200 1720 200 {lab=VSS}
N 1720 200 1820 200 {lab=VSS}
N 1820 -130 1820 200 {lab=VSS}
N 1820 200 1820 400 {lab=VSS}

C {iopin.sym} -400 -400 0 1 {name=p1 lab=VSTORE}
C {iopin.sym} -400 400 0 1 {name=p2 lab=VSS}
C {ipin.sym} -400 100 0 0 {name=p3 lab=HALF}
C {ipin.sym} -400 -120 0 0 {name=p4 lab=VREF0}
C {ipin.sym} -400 -250 0 0 {name=p5 lab=PBIAS}
C {ipin.sym} -400 0 0 0 {name=p6 lab=NBIAS}
C {lab_wire.sym} 0 -230 0 0 {name=l1 lab=MIRROR}
C {lab_wire.sym} 400 -210 0 0 {name=l2 lab=DRIVE}
C {lab_wire.sym} 100 -60 0 0 {name=l3 lab=TAIL}
C {lab_wire.sym} 700 -220 0 0 {name=l4 lab=SOURCE}
C {lab_wire.sym} 620 40 0 0 {name=l5 lab=SINK}
C {lab_pin.sym} 50 -120 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 230 -120 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 660 -300 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 770 -150 0 1 {name=l9 lab=VSTORE}
C {lab_pin.sym} 460 100 0 0 {name=l10 lab=NBIAS}
C {lab_pin.sym} 1300 -230 0 0 {name=l11 lab=HALF}
C {lab_pin.sym} 1440 -230 0 0 {name=l12 lab=VREF0}
C {lab_pin.sym} 1580 -230 0 0 {name=l13 lab=NBIAS}
C {lab_pin.sym} 1720 -230 0 0 {name=l14 lab=DRIVE}
C {lab_pin.sym} 1300 100 0 0 {name=l15 lab=MIRROR}
C {lab_pin.sym} 1440 100 0 0 {name=l16 lab=TAIL}
C {lab_pin.sym} 1580 100 0 0 {name=l17 lab=SINK}
C {lab_pin.sym} 1720 100 0 0 {name=l18 lab=SOURCE}

C {sg13g2_pr/sg13_lv_nmos.sym} 320 -120 0 1 {name=M1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {HALF side, one unit} 380 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 -120 0 0 {name=M2 l=4u w=7u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
T {seven units
60 mV in weak inversion} -100 -180 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 1 {name=M3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror diode} -110 -310 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -300 0 0 {name=M4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror output
short L limits the gain} 380 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 0 0 0 {name=M5 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail, one bias unit} 220 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -150 0 0 {name=M6 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small gate keeps DRIVE fast} 860 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -300 0 0 {name=M7 l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {channel resistor
thick oxide has no gate leak} 860 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 100 0 1 {name=M8 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {shunt mirror diode
HV for low leakage} 760 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 100 0 0 {name=M9 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bleeds drive leakage
off the mirror} 400 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 100 0 0 {name=M10 l=1u w=10u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
T {shunt, ten mirror units} 1100 150 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 1300 -200 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
T {input wire} 1315 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 -200 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
T {input wire} 1455 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -300 -280 2 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
T {bias wire} -280 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1580 -200 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
T {bias wire} 1595 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1720 -200 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
T {local wire} 1735 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 130 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
T {local wire} 1315 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 130 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
T {local wire} 1455 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1580 130 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
T {local wire} 1595 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1720 130 0 0 {name=C9 model=cparasitic C=1f spiceprefix=X}
T {local wire} 1735 150 0 0 0.2 0.2 {}
