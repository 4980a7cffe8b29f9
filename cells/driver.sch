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
T {arming timer} -420 230 0 0 0.25 0.25 {}
T {arming latch} 180 230 0 0 0.25 0.25 {}
T {unarmed holds} 1300 230 0 0 0.25 0.25 {}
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

N -500 280 -380 280 {lab=VSTORE}
N -380 280 -120 280 {lab=VSTORE}
N -120 280 280 280 {lab=VSTORE}
N 280 280 400 280 {lab=VSTORE}
N 400 280 540 280 {lab=VSTORE}
N 540 280 940 280 {lab=VSTORE}
N 940 280 1400 280 {lab=VSTORE}
N 1400 280 1600 280 {lab=VSTORE}
N 1600 280 1790 280 {lab=VSTORE}
N 1790 280 2140 280 {lab=VSTORE}
N -500 810 -380 810 {lab=VSS}
N -380 810 -280 810 {lab=VSS}
N -280 810 -60 810 {lab=VSS}
N -60 810 340 810 {lab=VSS}
N 340 810 600 810 {lab=VSS}
N 600 810 800 810 {lab=VSS}
N 800 810 940 810 {lab=VSS}
N 940 810 1060 810 {lab=VSS}
N 1060 810 1600 810 {lab=VSS}
N 1600 810 1700 810 {lab=VSS}
N 1700 810 1880 810 {lab=VSS}
N 1880 810 2030 810 {lab=VSS}
N 2030 810 2140 810 {lab=VSS}
N -500 330 -420 330 {lab=PBIAS}
N -380 280 -380 300 {lab=VSTORE}
N -380 300 -380 330 {lab=VSTORE}
N -380 360 -380 420 {lab=TIMER}
N -380 420 -120 420 {lab=TIMER}
N -120 420 -60 420 {lab=TIMER}
N -60 420 60 420 {lab=TIMER}
N -60 420 -60 450 {lab=TIMER}
N -60 510 -60 810 {lab=VSS}
N -380 420 -380 460 {lab=TIMER}
N -380 490 -280 490 {lab=VSS}
N -280 490 -280 810 {lab=VSS}
N -380 520 -380 535 {lab=tclr}
N -380 535 -380 540 {lab=tclr}
N -380 570 -380 600 {lab=VSS}
N -380 600 -380 810 {lab=VSS}
N -500 490 -440 490 {lab=RESET}
N -440 490 -420 490 {lab=RESET}
N -440 490 -440 570 {lab=RESET}
N -440 570 -420 570 {lab=RESET}
N 180 330 220 330 {lab=PBIAS}
N 220 330 240 330 {lab=PBIAS}
N 220 330 220 410 {lab=PBIAS}
N 220 410 220 490 {lab=PBIAS}
N 220 490 220 570 {lab=PBIAS}
N 280 330 400 330 {lab=VSTORE}
N 220 410 240 410 {lab=PBIAS}
N 280 410 400 410 {lab=VSTORE}
N 220 490 240 490 {lab=PBIAS}
N 280 490 400 490 {lab=VSTORE}
N 220 570 240 570 {lab=PBIAS}
N 280 570 400 570 {lab=VSTORE}
N 400 280 400 330 {lab=VSTORE}
N 400 330 400 410 {lab=VSTORE}
N 400 410 400 490 {lab=VSTORE}
N 400 490 400 570 {lab=VSTORE}
N 280 280 280 300 {lab=VSTORE}
N 280 360 280 375 {lab=dp1}
N 280 375 280 380 {lab=dp1}
N 280 440 280 455 {lab=dp2}
N 280 455 280 460 {lab=dp2}
N 280 520 280 535 {lab=dp3}
N 280 535 280 540 {lab=dp3}
N 280 600 280 620 {lab=DET}
N 180 620 280 620 {lab=DET}
N 280 620 340 620 {lab=DET}
N 340 620 540 620 {lab=DET}
N 540 620 600 620 {lab=DET}
N 600 620 800 620 {lab=DET}
N 800 620 880 620 {lab=DET}
N 340 620 340 650 {lab=DET}
N 340 680 340 710 {lab=VSS}
N 340 710 340 810 {lab=VSS}
N 800 620 800 650 {lab=DET}
N 800 680 800 710 {lab=VSS}
N 800 710 800 810 {lab=VSS}
N 840 680 940 680 {lab=ARM}
N 540 280 540 300 {lab=VSTORE}
N 540 300 540 330 {lab=VSTORE}
N 540 360 540 620 {lab=DET}
N 600 620 600 650 {lab=DET}
N 600 710 600 810 {lab=VSS}
N 880 330 900 330 {lab=DET}
N 880 330 880 620 {lab=DET}
N 880 620 880 760 {lab=DET}
N 880 760 900 760 {lab=DET}
N 940 280 940 300 {lab=VSTORE}
N 940 300 940 330 {lab=VSTORE}
N 940 360 940 500 {lab=ARM}
N 940 500 940 680 {lab=ARM}
N 940 680 940 730 {lab=ARM}
N 940 760 940 790 {lab=VSS}
N 940 790 940 810 {lab=VSS}
N 940 500 1060 500 {lab=ARM}
N 1060 500 1180 500 {lab=ARM}
N 1060 500 1060 530 {lab=ARM}
N 1060 590 1060 810 {lab=VSS}
N 1320 470 1340 470 {lab=ARM}
N 1340 470 1540 470 {lab=ARM}
N 1340 330 1340 470 {lab=ARM}
N 1340 330 1360 330 {lab=ARM}
N 1400 280 1400 300 {lab=VSTORE}
N 1400 300 1400 330 {lab=VSTORE}
N 1400 360 1400 390 {lab=SLEEP}
N 1820 560 1820 690 {lab=ARMB}
N 1820 690 1840 690 {lab=ARMB}
N 1880 620 1880 660 {lab=SNAP}
N 1880 690 1880 720 {lab=VSS}
N 1880 720 1880 810 {lab=VSS}
N 1970 560 1970 690 {lab=ARMB}
N 1970 690 1990 690 {lab=ARMB}
N 2030 620 2030 660 {lab=AWAKE}
N 2030 690 2030 720 {lab=VSS}
N 2030 720 2030 810 {lab=VSS}
N -120 280 -120 300 {lab=VSTORE}
N -120 300 -120 330 {lab=VSTORE}
N -120 360 -120 420 {lab=TIMER}
N 1540 330 1560 330 {lab=ARM}
N 1540 330 1540 470 {lab=ARM}
N 1540 470 1540 690 {lab=ARM}
N 1540 690 1560 690 {lab=ARM}
N 1600 280 1600 300 {lab=VSTORE}
N 1600 300 1600 330 {lab=VSTORE}
N 1600 360 1600 560 {lab=ARMB}
N 1600 560 1600 660 {lab=ARMB}
N 1600 690 1600 720 {lab=VSS}
N 1600 720 1600 810 {lab=VSS}
N 1600 560 1670 560 {lab=ARMB}
N 1670 560 1700 560 {lab=ARMB}
N 1700 560 1820 560 {lab=ARMB}
N 1820 560 1970 560 {lab=ARMB}
N 1700 560 1700 590 {lab=ARMB}
N 1700 650 1700 810 {lab=VSS}
N 1790 280 1790 310 {lab=VSTORE}
N 1790 370 1790 400 {lab=GATE}

C {lab_pin.sym} -500 280 0 0 {name=l101 lab=VSTORE}
C {lab_pin.sym} -500 810 0 0 {name=l102 lab=VSS}
C {ipin.sym} -500 490 0 0 {name=p8 lab=RESET}
C {ipin.sym} -500 330 0 0 {name=p9 lab=PBIAS}
C {opin.sym} 1180 500 0 0 {name=p10 lab=ARM}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 330 0 0 {name=M24 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {unit current, four times
the anchor's} -369 372 0 0 0.2 0.2 {}
C {lab_pin.sym} 60 420 0 1 {name=l103 lab=TIMER}
C {sg13g2_pr/cap_cmim.sym} -60 480 0 0 {name=C9 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
T {about 0.5 pF: three times
the boosted anchor
settling at every corner} -45 522 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 490 0 0 {name=M25 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clears TIMER below
the reset level} -265 476 0 0 0.2 0.2 {}
C {lab_wire.sym} -380 535 0 0 {name=l87 lab=tclr}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 570 0 0 {name=M26 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked, cuts the
off leak at 70 C} -265 556 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 330 0 0 {name=l104 lab=PBIAS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 330 0 0 {name=M27 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 410 0 0 {name=M28 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 490 0 0 {name=M29 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 570 0 0 {name=M30 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 280 375 0 0 {name=l96 lab=dp1}
C {lab_wire.sym} 280 455 0 0 {name=l89 lab=dp2}
C {lab_wire.sym} 280 535 0 0 {name=l88 lab=dp3}
T {quarter unit,
as the anchor's} 410 395 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 620 0 0 {name=l105 lab=DET}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 680 0 0 {name=M31 l=40u w=0.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 680 0 0 {name=l106 lab=TIMER}
T {the anchor's diode device at
the anchor's current: trips
as TIMER reaches the
anchor voltage} 351 722 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 680 0 1 {name=M32 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {thick-oxide hold,
lets go below
about 0.45 V} 789 722 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 330 0 0 {name=M33 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 330 0 0 {name=l107 lab=BIAS_OK}
T {disarms while the bias
is off, thin oxide,
from 0.2 V} 551 372 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 680 0 0 {name=C10 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
T {about 25 fF} 615 722 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 330 0 0 {name=M34 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {ARM inverter: thick-oxide
pull-up and a small thin-oxide
pull-down, so that DET's
quarter unit need not carry
gate tunnelling} 951 372 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 760 0 0 {name=M35 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1060 560 0 0 {name=C11 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
T {about 25 fF} 1075 602 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 470 0 0 {name=l108 lab=ARM}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 330 0 0 {name=M36 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 390 0 1 {name=l109 lab=SLEEP}
T {SLEEP at storage
until armed} 1411 415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 690 0 0 {name=M37 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 620 0 1 {name=l110 lab=SNAP}
T {SNAP low
until armed} 1891 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2010 690 0 0 {name=M38 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2030 620 0 1 {name=l111 lab=AWAKE}
T {AWAKE low
until armed} 2041 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 330 0 0 {name=M43 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -160 330 0 0 {name=l112 lab=DET}
T {once DET starts to fall,
fills TIMER at once, so
the latch snaps instead
of following it} -25 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 330 0 0 {name=M39 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 690 0 0 {name=M40 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ARMB inverter} 1611 372 0 0 0.2 0.2 {}
C {lab_wire.sym} 1670 560 0 0 {name=l113 lab=ARMB}
C {sg13g2_pr/cap_cmim.sym} 1700 620 0 0 {name=C13 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
T {about 25 fF,
ARMB's edge over
microseconds} 1715 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1790 340 2 1 {name=C12 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1790 400 0 1 {name=l114 lab=GATE}
T {about 1 pF: GATE follows a 1000 V/s
storage rise from 0.2 V at ss, 0 C} 1890 326 0 0 0.2 0.2 {}
