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
driver.sch  switch gate driver with enable interlock
------------------------------------------------------------} -500 -660 0 0 0.3 0.3 {}
T {enable NAND} 0 -550 0 0 0.25 0.25 {}
T {arming timer} -300 250 0 0 0.25 0.25 {}
T {arming latch} 240 250 0 0 0.25 0.25 {}
T {unarmed holds} 1100 250 0 0 0.25 0.25 {}
T {inverter and buffer} 640 -550 0 0 0.25 0.25 {}
T {predriver and output} 1300 -550 0 0 0.25 0.25 {}
T {MIM capacitors set every switching edge to microseconds rather than the nanoseconds of a few femtofarads.} -400 170 0 0 0.2 0.2 {}

N -500 -500 20 -500 {lab=VSTORE}
N 20 -500 220 -500 {lab=VSTORE}
N 220 -500 420 -500 {lab=VSTORE}
N 420 -500 660 -500 {lab=VSTORE}
N 660 -500 900 -500 {lab=VSTORE}
N 900 -500 1100 -500 {lab=VSTORE}
N 1100 -500 1320 -500 {lab=VSTORE}
N 1320 -500 1580 -500 {lab=VSTORE}
N 1580 -500 1840 -500 {lab=VSTORE}
N -500 140 -400 140 {lab=VSS}
N -400 140 -270 140 {lab=VSS}
N -270 140 -140 140 {lab=VSS}
N -140 140 220 140 {lab=VSS}
N 220 140 360 140 {lab=VSS}
N 360 140 520 140 {lab=VSS}
N 520 140 660 140 {lab=VSS}
N 660 140 780 140 {lab=VSS}
N 780 140 900 140 {lab=VSS}
N 900 140 1040 140 {lab=VSS}
N 1040 140 1200 140 {lab=VSS}
N 1200 140 1320 140 {lab=VSS}
N 1320 140 1460 140 {lab=VSS}
N 1460 140 1580 140 {lab=VSS}
N 1580 140 1700 140 {lab=VSS}
N 1700 140 1840 140 {lab=VSS}

N -500 -380 -60 -380 {lab=TRIP}
N -60 -380 -20 -380 {lab=TRIP}
N -60 -380 -60 -220 {lab=TRIP}
N -60 -220 180 -220 {lab=TRIP}
N -500 -120 180 -120 {lab=EN}
N 100 -20 180 -20 {lab=ARM}
C {lab_pin.sym} 100 -20 0 0 {name=l98 lab=ARM}
N 20 -500 20 -410 {lab=VSTORE}
N 20 -410 20 -380 {lab=VSTORE}
N 220 -500 220 -410 {lab=VSTORE}
N 220 -410 220 -380 {lab=VSTORE}
N 420 -500 420 -410 {lab=VSTORE}
N 420 -410 420 -380 {lab=VSTORE}
N 20 -350 20 -300 {lab=SLEEP}
N 220 -350 220 -300 {lab=SLEEP}
N 420 -350 420 -300 {lab=SLEEP}
N 20 -300 220 -300 {lab=SLEEP}
N 220 -300 420 -300 {lab=SLEEP}
N 420 -300 620 -300 {lab=SLEEP}
N 220 -300 220 -250 {lab=SLEEP}
N 220 -220 310 -220 {lab=VSS}
N 220 -190 220 -150 {lab=STACK1}
N 220 -120 310 -120 {lab=VSS}
N 220 -90 220 -50 {lab=STACK2}
N 220 -20 220 10 {lab=VSS}
N 220 10 220 140 {lab=VSS}

N 660 -500 660 -410 {lab=VSTORE}
N 660 -410 660 -380 {lab=VSTORE}
N 660 -350 660 -300 {lab=SNAP}
N 660 -300 660 -250 {lab=SNAP}
N 660 -220 660 -190 {lab=VSS}
N 660 -190 660 140 {lab=VSS}
N 620 -380 620 -300 {lab=SLEEP}
N 620 -300 620 -220 {lab=SLEEP}
N 660 -300 860 -300 {lab=SNAP}
N 860 -380 860 -300 {lab=SNAP}
N 860 -300 860 -220 {lab=SNAP}
N 900 -500 900 -410 {lab=VSTORE}
N 900 -410 900 -380 {lab=VSTORE}
N 900 -350 900 -300 {lab=HOLD}
N 900 -300 900 -250 {lab=HOLD}
N 900 -220 900 -190 {lab=VSS}
N 900 -190 900 140 {lab=VSS}
N 1100 -500 1100 -410 {lab=VSTORE}
N 1100 -410 1100 -380 {lab=VSTORE}
N 1100 -350 1100 -300 {lab=HOLD}
N 900 -300 1100 -300 {lab=HOLD}
N 1100 -300 1280 -300 {lab=HOLD}

N 1280 -380 1280 -300 {lab=HOLD}
N 1280 -300 1280 -220 {lab=HOLD}
N 1320 -500 1320 -410 {lab=VSTORE}
N 1320 -410 1320 -380 {lab=VSTORE}
N 1320 -350 1320 -300 {lab=AWAKE}
N 1320 -300 1320 -250 {lab=AWAKE}
N 1320 -220 1320 -190 {lab=VSS}
N 1320 -190 1320 140 {lab=VSS}
N 1320 -300 1480 -300 {lab=AWAKE}
N 1480 -300 1540 -300 {lab=AWAKE}
N 1480 -300 1480 -100 {lab=AWAKE}
N 1480 -100 1840 -100 {lab=AWAKE}
N 1540 -380 1540 -300 {lab=AWAKE}
N 1540 -300 1540 -220 {lab=AWAKE}
N 1580 -500 1580 -410 {lab=VSTORE}
N 1580 -410 1580 -380 {lab=VSTORE}
N 1580 -350 1580 -300 {lab=GATE}
N 1580 -300 1580 -250 {lab=GATE}
N 1580 -220 1580 -190 {lab=VSS}
N 1580 -190 1580 140 {lab=VSS}
N 1580 -300 1840 -300 {lab=GATE}

N -400 110 -400 140 {lab=VSS}
N -270 110 -270 140 {lab=VSS}
N -140 110 -140 140 {lab=VSS}
N 360 110 360 140 {lab=VSS}
N 520 110 520 140 {lab=VSS}
N 780 110 780 140 {lab=VSS}
N 1040 110 1040 140 {lab=VSS}
N 1700 110 1700 140 {lab=VSS}

C {iopin.sym} -500 -500 0 1 {name=p1 lab=VSTORE}
C {iopin.sym} -500 140 0 1 {name=p2 lab=VSS}
C {ipin.sym} -500 -380 0 0 {name=p3 lab=TRIP}
C {ipin.sym} -500 -120 0 0 {name=p4 lab=EN}
C {ipin.sym} -500 -20 0 0 {name=p5 lab=BIAS_OK}
C {opin.sym} 1840 -300 0 0 {name=p6 lab=GATE}
C {opin.sym} 1840 -100 0 0 {name=p7 lab=AWAKE}
C {lab_wire.sym} 540 -300 0 0 {name=l1 lab=SLEEP}
C {lab_wire.sym} 780 -300 0 0 {name=l2 lab=SNAP}
C {lab_wire.sym} 1000 -300 0 0 {name=l3 lab=HOLD}
C {lab_wire.sym} 220 -170 0 0 {name=l4 lab=STACK1}
C {lab_wire.sym} 220 -70 0 0 {name=l5 lab=STACK2}
C {lab_pin.sym} 180 -380 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 380 -380 0 0 {name=l7 lab=ARM}
C {lab_pin.sym} 1060 -380 0 0 {name=l8 lab=ARM}
C {lab_pin.sym} 310 -220 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 310 -120 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} -400 50 0 0 {name=l11 lab=TRIP}
C {lab_pin.sym} -270 50 0 0 {name=l12 lab=EN}
C {lab_pin.sym} -140 50 0 0 {name=l13 lab=BIAS_OK}
C {lab_pin.sym} 1700 50 0 0 {name=l14 lab=GATE}
C {lab_pin.sym} 360 50 0 0 {name=l15 lab=SLEEP}
C {lab_pin.sym} 520 50 0 0 {name=l16 lab=SNAP}
C {lab_pin.sym} 780 50 0 0 {name=l17 lab=HOLD}
C {lab_pin.sym} 1040 50 0 0 {name=l18 lab=AWAKE}
C {lab_pin.sym} 1200 50 0 0 {name=l19 lab=STACK1}
C {lab_pin.sym} 1460 50 0 0 {name=l20 lab=STACK2}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 -380 0 0 {name=M1 l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -380 0 0 {name=M2 l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -380 0 0 {name=M3 l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M1 to M3, NAND pull-ups
long for nA crossover} 440 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -220 0 0 {name=M4 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -120 0 0 {name=M5 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -20 0 0 {name=M6 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M4 to M6, NAND stack of
TRIP, EN and ARM} 330 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -380 0 0 {name=M7 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {HV long, limits crossover
one device, so no node
hangs between} 680 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -220 0 0 {name=M8 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {HV long
limits crossover} 680 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -380 0 0 {name=M13 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {HV buffer
limits crossover} 920 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -220 0 0 {name=M14 l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {HV buffer
limits crossover} 920 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -380 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {predriver
sharp rise} 1340 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -220 0 0 {name=M16 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {predriver
pull-down} 1340 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -380 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds HOLD at storage until
armed, from 0.1 V at 0 C} 1110 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -380 0 0 {name=M17 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pull-up, keeps GATE above 90% of storage
on a cold ramp from 0.2 V, ss 0 C} 1600 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -220 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1.1 pF in 50 ns
at ss 1.0 V} 1600 -170 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} -400 80 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
T {input wire} -385 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -270 80 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
T {input wire} -255 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -140 80 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
T {input wire} -125 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 80 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
T {output strap} 1715 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 80 0 0 {name=C4 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
T {about 220 fF} 375 115 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 80 0 0 {name=C5 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
T {about 220 fF} 535 115 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 80 0 0 {name=C6 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
T {about 25 fF} 795 115 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 80 0 0 {name=C7 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
T {about 100 fF} 1055 115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 50 0 0 {name=M22 l=3u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 20 0 1 {name=l90 lab=VSTORE}
C {lab_pin.sym} 1240 50 0 1 {name=l91 lab=VSTORE}
C {lab_pin.sym} 1240 80 0 1 {name=l92 lab=VSTORE}
T {gate cap, no DC path:} 1180 115 0 0 0.2 0.2 {}
T {a MIM would float} 1180 135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 50 0 0 {name=M23 l=3u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 20 0 1 {name=l93 lab=VSTORE}
C {lab_pin.sym} 1500 50 0 1 {name=l94 lab=VSTORE}
C {lab_pin.sym} 1500 80 0 1 {name=l95 lab=VSTORE}
T {gate cap, as M22} 1440 115 0 0 0.2 0.2 {}

C {ipin.sym} -500 320 0 0 {name=p8 lab=RESET}
C {ipin.sym} -500 360 0 0 {name=p9 lab=PBIAS}
C {opin.sym} 1840 420 0 0 {name=p10 lab=ARM}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 330 0 0 {name=M24 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 330 0 0 {name=l101 lab=PBIAS}
C {lab_pin.sym} -280 300 0 1 {name=l102 lab=VSTORE}
C {lab_pin.sym} -280 330 0 1 {name=l103 lab=VSTORE}
T {unit current, four times the anchor's} -250 335 0 0 0.2 0.2 {}
N -280 360 -280 420 {lab=TIMER}
N -280 420 -140 420 {lab=TIMER}
C {sg13g2_pr/cap_cmim.sym} -280 450 0 0 {name=C9 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -280 420 0 1 {name=l104 lab=TIMER}
C {lab_pin.sym} -280 480 0 1 {name=l105 lab=VSS}
T {about 0.5 pF: three times the boosted
anchor settling at every corner} -265 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 450 0 0 {name=M25 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 450 0 0 {name=l106 lab=RESET}
C {lab_pin.sym} -140 450 0 1 {name=l107 lab=VSS}
T {clears TIMER below the reset level} -100 430 0 0 0.2 0.2 {}
N -140 480 -140 510 {lab=tclr}
C {lab_wire.sym} -140 495 0 0 {name=l87 lab=tclr}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 540 0 0 {name=M26 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 540 0 0 {name=l108 lab=RESET}
C {lab_pin.sym} -140 570 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} -140 540 0 1 {name=l110 lab=VSS}
T {stacked, cuts the off leak at 70 C} -100 560 0 0 0.2 0.2 {}
C {lab_pin.sym} -140 420 0 1 {name=l111 lab=TIMER}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=M27 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 300 0 0 {name=l112 lab=PBIAS}
C {lab_pin.sym} 220 270 0 1 {name=l113 lab=VSTORE}
C {lab_pin.sym} 220 300 0 1 {name=l114 lab=VSTORE}
T {quarter unit, as the anchor's} 250 305 0 0 0.2 0.2 {}
N 220 330 220 340 {lab=dp1}
C {lab_wire.sym} 220 335 0 0 {name=l96 lab=dp1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 370 0 0 {name=M28 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 370 0 0 {name=l115 lab=PBIAS}
C {lab_pin.sym} 220 370 0 1 {name=l116 lab=VSTORE}
N 220 400 220 410 {lab=dp2}
C {lab_wire.sym} 220 405 0 0 {name=l89 lab=dp2}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 440 0 0 {name=M29 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 440 0 0 {name=l117 lab=PBIAS}
C {lab_pin.sym} 220 440 0 1 {name=l118 lab=VSTORE}
N 220 470 220 480 {lab=dp3}
C {lab_wire.sym} 220 475 0 0 {name=l88 lab=dp3}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 510 0 0 {name=M30 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 510 0 0 {name=l119 lab=PBIAS}
C {lab_pin.sym} 220 510 0 1 {name=l120 lab=VSTORE}
N 220 540 220 580 {lab=DET}
N 220 580 560 580 {lab=DET}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 640 0 0 {name=M31 l=40u w=0.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 640 0 0 {name=l121 lab=TIMER}
C {lab_pin.sym} 400 670 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 400 640 0 1 {name=l123 lab=VSS}
T {the anchor's diode device at the
anchor's current: trips as TIMER
reaches the anchor voltage} 300 700 0 0 0.2 0.2 {}
N 400 580 400 610 {lab=DET}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 640 0 0 {name=M32 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 640 0 0 {name=l124 lab=ARM}
C {lab_pin.sym} 580 670 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 580 640 0 1 {name=l126 lab=VSS}
T {thick-oxide hold, lets
go below about 0.45 V} 590 690 0 0 0.2 0.2 {}
N 560 580 580 580 {lab=DET}
N 580 580 580 610 {lab=DET}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 490 0 0 {name=M33 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 490 0 0 {name=l127 lab=BIAS_OK}
C {lab_pin.sym} 580 460 0 1 {name=l128 lab=VSTORE}
C {lab_pin.sym} 580 490 0 1 {name=l129 lab=VSTORE}
T {disarms while the bias is off,
thin oxide, from 0.2 V} 600 440 0 0 0.2 0.2 {}
N 580 520 580 580 {lab=DET}
C {lab_wire.sym} 480 580 0 0 {name=l99 lab=DET}
C {sg13g2_pr/cap_cmim.sym} 700 640 0 0 {name=C10 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 610 0 1 {name=l130 lab=DET}
C {lab_pin.sym} 700 670 0 1 {name=l131 lab=VSS}
T {about 25 fF} 715 675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 490 0 0 {name=M34 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 490 0 0 {name=l132 lab=DET}
C {lab_pin.sym} 860 460 0 1 {name=l133 lab=VSTORE}
C {lab_pin.sym} 860 490 0 1 {name=l134 lab=VSTORE}
T {ARM inverter: thick-oxide pull-up and a
small thin-oxide pull-down, so that DET's
quarter unit need not carry gate tunnelling} 880 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 640 0 0 {name=M35 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 640 0 0 {name=l135 lab=DET}
C {lab_pin.sym} 860 670 0 1 {name=l136 lab=VSS}
C {lab_pin.sym} 860 640 0 1 {name=l137 lab=VSS}
N 860 520 860 570 {lab=ARM}
N 860 570 860 610 {lab=ARM}
N 860 570 1000 570 {lab=ARM}
N 1000 570 1000 610 {lab=ARM}
C {lab_wire.sym} 930 570 0 0 {name=l97 lab=ARM}
C {sg13g2_pr/cap_cmim.sym} 1000 640 0 0 {name=C11 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 610 0 1 {name=l138 lab=ARM}
C {lab_pin.sym} 1000 670 0 1 {name=l139 lab=VSS}
T {about 25 fF} 1015 675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 330 0 0 {name=M36 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 360 0 1 {name=l140 lab=SLEEP}
C {lab_pin.sym} 1180 330 0 0 {name=l141 lab=ARM}
C {lab_pin.sym} 1220 300 0 1 {name=l142 lab=VSTORE}
C {lab_pin.sym} 1220 330 0 1 {name=l143 lab=VSTORE}
T {SLEEP at storage until armed} 1250 335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 450 0 0 {name=M37 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 420 0 1 {name=l144 lab=SNAP}
C {lab_pin.sym} 1180 450 0 0 {name=l145 lab=ARMB}
C {lab_pin.sym} 1220 480 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} 1220 450 0 1 {name=l147 lab=VSS}
T {SNAP low until armed} 1250 455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 570 0 0 {name=M38 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 540 0 1 {name=l148 lab=AWAKE}
C {lab_pin.sym} 1180 570 0 0 {name=l149 lab=ARMB}
C {lab_pin.sym} 1220 600 0 1 {name=l150 lab=VSS}
C {lab_pin.sym} 1220 570 0 1 {name=l151 lab=VSS}
T {AWAKE low until armed} 1250 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 620 0 0 {name=M43 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 620 0 0 {name=l72 lab=DET}
C {lab_pin.sym} -280 590 0 1 {name=l71 lab=VSTORE}
C {lab_pin.sym} -280 620 0 1 {name=l70 lab=VSTORE}
C {lab_pin.sym} -280 650 0 1 {name=l69 lab=TIMER}
T {once DET starts to fall, fills
TIMER at once, so the latch
snaps instead of following it} -240 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 330 0 0 {name=M39 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 330 0 0 {name=l86 lab=ARM}
C {lab_pin.sym} 1020 300 0 1 {name=l85 lab=VSTORE}
C {lab_pin.sym} 1020 330 0 1 {name=l84 lab=VSTORE}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 450 0 0 {name=M40 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 450 0 0 {name=l83 lab=ARM}
C {lab_pin.sym} 1020 450 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 1020 480 0 1 {name=l81 lab=VSS}
N 1020 360 1020 420 {lab=ARMB}
C {lab_wire.sym} 1020 390 0 1 {name=l80 lab=ARMB}
C {sg13g2_pr/cap_cmim.sym} 1100 640 0 0 {name=C13 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 610 0 1 {name=l68 lab=ARMB}
C {lab_pin.sym} 1100 670 0 1 {name=l67 lab=VSS}
T {about 25 fF, ARMB's edge
over microseconds} 1115 675 0 0 0.2 0.2 {}
T {ARMB inverter} 1050 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 450 0 0 {name=C12 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 420 0 1 {name=l152 lab=GATE}
C {lab_pin.sym} 1560 480 0 1 {name=l153 lab=VSTORE}
T {about 1 pF: GATE follows a 1000 V/s
storage rise from 0.2 V at ss, 0 C} 1575 485 0 0 0.2 0.2 {}
C {lab_pin.sym} 1840 420 0 0 {name=l154 lab=ARM}
