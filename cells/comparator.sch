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
comparator.sch  hysteretic wake comparator
------------------------------------------------------------} -500 -680 0 0 0.3 0.3 {}
T {cross-coupled load and input pair} -20 -550 0 0 0.25 0.25 {}
T {trip shift while awake} 640 -550 0 0 0.25 0.25 {}
T {output} 1180 -550 0 0 0.25 0.25 {}
T {MIM capacitors give every switching node an edge of a few microseconds at nanoamps.} -300 130 0 0 0.2 0.2 {}
T {unused} -480 -400 0 0 0.2 0.2 {}

N -500 -500 -20 -500 {lab=VSTORE}
N -20 -500 140 -500 {lab=VSTORE}
N 140 -500 340 -500 {lab=VSTORE}
N 340 -500 500 -500 {lab=VSTORE}
N 500 -500 680 -500 {lab=VSTORE}
N 680 -500 860 -500 {lab=VSTORE}
N 860 -500 1200 -500 {lab=VSTORE}
N 1200 -500 1500 -500 {lab=VSTORE}
N 1500 -500 1800 -500 {lab=VSTORE}
N -500 100 -300 100 {lab=VSS}
N -300 100 -160 100 {lab=VSS}
N -160 100 -20 100 {lab=VSS}
N -20 100 240 100 {lab=VSS}
N 240 100 420 100 {lab=VSS}
N 420 100 640 100 {lab=VSS}
N 640 100 860 100 {lab=VSS}
N 860 100 1080 100 {lab=VSS}
N 1080 100 1200 100 {lab=VSS}
N 1200 100 1500 100 {lab=VSS}
N 1500 100 1640 100 {lab=VSS}
N 1640 100 1800 100 {lab=VSS}

N -20 -500 -20 -430 {lab=VSTORE}
N -20 -430 -20 -400 {lab=VSTORE}
N 140 -500 140 -430 {lab=VSTORE}
N 140 -430 140 -400 {lab=VSTORE}
N 340 -500 340 -430 {lab=VSTORE}
N 340 -430 340 -400 {lab=VSTORE}
N 500 -500 500 -430 {lab=VSTORE}
N 500 -430 500 -400 {lab=VSTORE}
N -20 -370 -20 -330 {lab=LEFT}
N 140 -370 140 -330 {lab=LEFT}
N 340 -370 340 -330 {lab=RIGHT}
N 500 -370 500 -330 {lab=RIGHT}
N -20 -330 20 -330 {lab=LEFT}
N 20 -330 60 -330 {lab=LEFT}
N 60 -330 140 -330 {lab=LEFT}
N 20 -400 20 -330 {lab=LEFT}
N 340 -330 420 -330 {lab=RIGHT}
N 420 -330 460 -330 {lab=RIGHT}
N 460 -330 500 -330 {lab=RIGHT}
N 460 -400 460 -330 {lab=RIGHT}
N 180 -400 340 -330 {lab=RIGHT}
N 300 -400 140 -330 {lab=LEFT}

N -500 -200 20 -200 {lab=HALF}
N 60 -330 60 -230 {lab=LEFT}
N 60 -200 150 -200 {lab=VSS}
N 420 -330 420 -230 {lab=RIGHT}
N 420 -200 310 -200 {lab=VSS}
N 60 -170 60 -130 {lab=TAIL}
N 60 -130 240 -130 {lab=TAIL}
N 240 -130 420 -130 {lab=TAIL}
N 420 -130 420 -170 {lab=TAIL}
N 240 -130 240 -90 {lab=TAIL}
N -500 -60 200 -60 {lab=NBIAS}
N 240 -60 240 -30 {lab=VSS}
N 240 -30 240 100 {lab=VSS}

N 500 -330 500 -230 {lab=RIGHT}
N 500 -230 680 -230 {lab=RIGHT}
N 680 -500 680 -430 {lab=VSTORE}
N 680 -430 680 -400 {lab=VSTORE}
N 680 -370 680 -290 {lab=HOLD}
N 680 -260 590 -260 {lab=VSTORE}
N 860 -500 860 -430 {lab=VSTORE}
N 860 -430 860 -400 {lab=VSTORE}
N 860 -370 860 -330 {lab=AWAKE_B}
N 860 -330 860 -290 {lab=AWAKE_B}
N 860 -330 760 -330 {lab=AWAKE_B}
N 760 -330 760 -400 {lab=AWAKE_B}
N 760 -400 720 -400 {lab=AWAKE_B}
N 860 -260 860 -230 {lab=VSS}
N 860 -230 860 100 {lab=VSS}
N 900 -400 900 -330 {lab=AWAKE}
N 900 -330 900 -260 {lab=AWAKE}
N 900 -330 940 -330 {lab=AWAKE}

N 1200 -500 1200 -430 {lab=VSTORE}
N 1200 -430 1200 -400 {lab=VSTORE}
N 1200 -370 1200 -330 {lab=ASLEEP}
N 1200 -330 1200 -290 {lab=ASLEEP}
N 1200 -260 1200 -230 {lab=VSS}
N 1200 -230 1200 100 {lab=VSS}
N 1200 -330 1460 -330 {lab=ASLEEP}
N 1460 -400 1460 -330 {lab=ASLEEP}
N 1460 -330 1460 -260 {lab=ASLEEP}
N 1500 -500 1500 -430 {lab=VSTORE}
N 1500 -430 1500 -400 {lab=VSTORE}
N 1500 -370 1500 -330 {lab=TRIP}
N 1500 -330 1500 -290 {lab=TRIP}
N 1500 -330 1800 -330 {lab=TRIP}
N 1500 -260 1500 -230 {lab=VSS}
N 1500 -230 1500 100 {lab=VSS}

N -300 70 -300 100 {lab=VSS}
N -160 70 -160 100 {lab=VSS}
N -20 70 -20 100 {lab=VSS}
N 420 70 420 100 {lab=VSS}
N 640 70 640 100 {lab=VSS}
N 1080 70 1080 100 {lab=VSS}
N 1640 70 1640 100 {lab=VSS}

C {iopin.sym} -500 -500 0 1 {name=p1 lab=VSTORE}
C {iopin.sym} -500 100 0 1 {name=p2 lab=VSS}
C {ipin.sym} -500 -200 0 0 {name=p3 lab=HALF}
C {ipin.sym} -500 -380 0 0 {name=p4 lab=VREF}
C {ipin.sym} -500 -340 0 0 {name=p5 lab=AWAKE}
C {ipin.sym} -500 -420 0 0 {name=p6 lab=PBIAS}
C {ipin.sym} -500 -60 0 0 {name=p7 lab=NBIAS}
C {opin.sym} 1800 -330 0 0 {name=p8 lab=TRIP}
C {lab_wire.sym} 100 -330 0 0 {name=l1 lab=LEFT}
C {lab_wire.sym} 400 -330 0 0 {name=l2 lab=RIGHT}
C {lab_wire.sym} 160 -130 0 0 {name=l3 lab=TAIL}
C {lab_wire.sym} 680 -330 0 0 {name=l4 lab=HOLD}
C {lab_wire.sym} 830 -330 0 0 {name=l5 lab=AWAKE_B}
C {lab_wire.sym} 1300 -330 0 0 {name=l6 lab=ASLEEP}
C {lab_pin.sym} 150 -200 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 310 -200 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 460 -200 0 1 {name=l9 lab=VREF}
C {lab_pin.sym} 590 -260 0 0 {name=l10 lab=VSTORE}
C {lab_pin.sym} 720 -260 0 1 {name=l11 lab=LEFT}
C {lab_pin.sym} 940 -330 0 1 {name=l12 lab=AWAKE}
C {lab_pin.sym} 1160 -400 0 0 {name=l13 lab=RIGHT}
C {lab_pin.sym} 1160 -260 0 0 {name=l14 lab=NBIAS}
C {lab_pin.sym} -300 10 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} -160 10 0 0 {name=l16 lab=HOLD}
C {lab_pin.sym} -20 10 0 0 {name=l17 lab=AWAKE_B}
C {lab_pin.sym} 420 10 0 0 {name=l18 lab=LEFT}
C {lab_pin.sym} 640 10 0 0 {name=l19 lab=RIGHT}
C {lab_pin.sym} 1080 10 0 0 {name=l20 lab=ASLEEP}
C {lab_pin.sym} 1640 10 0 0 {name=l21 lab=TRIP}

C {sg13g2_pr/sg13_lv_nmos.sym} 40 -200 0 0 {name=M1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak inversion
16 um2 for matching} 0 -260 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -200 0 1 {name=M2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of M1} 520 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -60 0 0 {name=M0 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail, two units
for the wake delay} 320 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 1 {name=M3 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode, one load unit} -100 -410 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -400 0 0 {name=M4 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode, one load unit} 520 -485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -400 0 0 {name=M5 l=4u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M5 and M6, 1.2 units each,
regenerate with about 5 mV of hysteresis} 90 -315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -400 0 1 {name=M6 l=4u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -260 0 1 {name=M7 l=1u w=5.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {42 units hold RIGHT
about 100 mV lower release
short L keeps LEFT light} 600 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -400 0 1 {name=M8 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {switch, on while awake} 700 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -400 0 1 {name=M9 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {AWAKE inverter} 920 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -260 0 1 {name=M10 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {thick oxide
low leakage} 920 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -400 0 0 {name=M11 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {four units, beats the
one-unit sink until
RIGHT lets go} 1280 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -260 0 0 {name=M12 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one unit, sets the
wake edge of ASLEEP} 1280 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 -400 0 0 {name=M13 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {TRIP inverter
weak by length, no bias line} 1600 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 -260 0 0 {name=M14 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {thick oxide, thin-oxide
off current beats a unit} 1600 -290 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} -300 40 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
T {local wire} -285 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -160 40 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
T {local wire} -145 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -20 40 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
T {local wire} -5 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 40 0 0 {name=C6 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
T {about 37 fF} 435 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 40 0 0 {name=C7 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
T {about 37 fF} 655 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 40 0 0 {name=C8 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
T {about 37 fF} 1095 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1640 40 0 0 {name=C9 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
T {about 37 fF} 1655 70 0 0 0.2 0.2 {}
