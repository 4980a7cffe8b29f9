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
------------------------------------------------------------} -2700 -1040 0 0 0.3 0.3 {}
T {release tap: buffered ladder of like devices} -2440 -880 0 0 0.25 0.25 {}
T {input pair, steered reference and regenerative load} -20 -880 0 0 0.25 0.25 {}
T {output} 1780 -880 0 0 0.25 0.25 {}
T {mirror, long so that Vds
stays above 4 kT/q at ff} -2560 -730 0 0 0.2 0.2 {}
T {64 um2 pair and 16 um2
mirror: the buffer's offset
moves the hysteresis most} -2330 -530 0 0 0.2 0.2 {}
T {about 0.2 nA, sets
the loop bandwidth} -2250 -285 0 0 0.2 0.2 {}
T {holds the output off
until the limit feeds it} -1900 -730 0 0 0.2 0.2 {}
T {limit, four units: no
feed before the bias runs} -1600 -730 0 0 0.2 0.2 {}
T {output, its Vsg near the
mirror's, so the offset cancels} -1480 -560 0 0 0.2 0.2 {}
T {Miller, about 210 fF: at most
16% overshoot on a VREF step} -1880 -350 0 0 0.2 0.2 {}
T {sink, keeps the output's
gm up at ss, 0 C} -1600 -130 0 0 0.2 0.2 {}
T {six like elements, body on
own source: 14 pA at ss, 70 C
against 0.25 pA of well leakage
and 0.34 pA at ss, 0 C} -1620 30 0 0 0.2 0.2 {}
T {wells drawn 2.5 x 8 um: their junctions
to the substrate (ddnwpsub) sit in the
top level, since the sign-off checks
take no well diode inside a cell} -1160 250 0 0 0.2 0.2 {}
T {about 250 fF, five times the
tap's own load: the tap
follows TOP at once} -1060 -500 0 0 0.2 0.2 {}
T {diodes and a cross pair of 1.2 diodes: regenerates
with about 5 mV of hysteresis, 2 um2 for matching} 20 -730 0 0 0.2 0.2 {}
T {three like devices, 16 um2, narrow so that
the tap sees little charge; the tap device
stays on the tail, the VREF device is steered} -200 -440 0 0 0.2 0.2 {}
T {steers the VREF device
off while awake} 580 -150 0 0 0.2 0.2 {}
T {holds the idle VREF device's source
at storage, so that it stays off
and no node floats} 660 -370 0 0 0.2 0.2 {}
T {tail, about 2 nA: 27 us at tt and
30 us at ss for 10 mV of overdrive} 380 -40 0 0 0.2 0.2 {}
T {AWAKE inverter,
thick-oxide pull-down} 1380 -660 0 0 0.2 0.2 {}
T {four RIGHT diodes: beats
the sink until RIGHT lets go} 1830 -730 0 0 0.2 0.2 {}
T {about 1.2 nA, sets the
wake edge of ASLEEP} 1830 -420 0 0 0.2 0.2 {}
T {TRIP inverter, thick oxide:
holds TRIP low from 0.3 V} 2140 -700 0 0 0.2 0.2 {}
T {local wire} -2485 340 0 0 0.2 0.2 {}
T {local wire} -2385 340 0 0 0.2 0.2 {}
T {local wire} -2285 340 0 0 0.2 0.2 {}
T {local wire} -385 340 0 0 0.2 0.2 {}
T {local wire} -285 340 0 0 0.2 0.2 {}
T {local wire} -185 340 0 0 0.2 0.2 {}
T {local wire} -85 340 0 0 0.2 0.2 {}
T {local wire} 1715 340 0 0 0.2 0.2 {}

N -2420 -760 -2420 -650 {lab=VSTORE}
N -2420 -650 -2420 -620 {lab=VSTORE}
N -2040 -760 -2040 -650 {lab=VSTORE}
N -2040 -650 -2040 -620 {lab=VSTORE}
N -2420 -590 -2420 -540 {lab=BDIODE}
N -2420 -540 -2380 -540 {lab=BDIODE}
N -2380 -540 -2380 -620 {lab=BDIODE}
N -2380 -620 -2080 -620 {lab=BDIODE}
N -2420 -540 -2420 -470 {lab=BDIODE}
N -2420 -440 -2320 -440 {lab=VSS}
N -2040 -440 -2150 -440 {lab=VSS}
N -2000 -440 -1980 -440 {lab=VREF}
N -2040 -590 -2040 -520 {lab=BGATE}
N -2040 -520 -2040 -470 {lab=BGATE}
N -2420 -410 -2420 -380 {lab=BTAIL}
N -2420 -380 -2280 -380 {lab=BTAIL}
N -2280 -380 -2040 -380 {lab=BTAIL}
N -2040 -380 -2040 -410 {lab=BTAIL}
N -2280 -380 -2280 -350 {lab=BTAIL}
N -2320 -320 -2340 -320 {lab=NBIAS}
N -2280 -320 -2180 -320 {lab=VSS}
N -2280 -290 -2280 380 {lab=VSS}
N -1840 -760 -1840 -650 {lab=VSTORE}
N -1840 -650 -1840 -620 {lab=VSTORE}
N -1840 -590 -1840 -520 {lab=BGATE}
N -1640 -760 -1640 -650 {lab=VSTORE}
N -1640 -650 -1640 -620 {lab=VSTORE}
N -1680 -620 -1700 -620 {lab=PBIAS}
N -1640 -590 -1640 -570 {lab=BFEED}
N -1640 -570 -1640 -550 {lab=BFEED}
N -1640 -570 -1900 -570 {lab=BFEED}
N -1900 -570 -1900 -620 {lab=BFEED}
N -1900 -620 -1880 -620 {lab=BFEED}
N -1640 -520 -1540 -520 {lab=VSTORE}
N -2040 -520 -1840 -520 {lab=BGATE}
N -1840 -520 -1780 -520 {lab=BGATE}
N -1780 -520 -1680 -520 {lab=BGATE}
N -1780 -520 -1780 -440 {lab=BGATE}
N -1640 -490 -1640 -470 {lab=TOP}
N -1640 -470 -1640 -380 {lab=TOP}
N -1640 -380 -1640 -240 {lab=TOP}
N -1640 -240 -1640 -230 {lab=TOP}
N -1780 -380 -1640 -380 {lab=TOP}
N -1640 -240 -2500 -240 {lab=TOP}
N -2500 -240 -2500 -440 {lab=TOP}
N -2500 -440 -2460 -440 {lab=TOP}
N -1680 -200 -1700 -200 {lab=NBIAS}
N -1640 -200 -1540 -200 {lab=VSS}
N -1640 -170 -1640 380 {lab=VSS}
N -1440 -440 -1440 -410 {lab=LADDER0}
N -1440 -410 -1400 -410 {lab=LADDER0}
N -1400 -470 -1400 -440 {lab=WELL0}
N -1400 -410 -1400 -340 {lab=LADDER0}
N -1400 -470 -1240 -470 {lab=WELL0}
N -1240 -470 -1200 -470 {lab=WELL0}
N -1200 -470 -1200 -410 {lab=WELL0}
N -1440 -310 -1440 -280 {lab=LADDER1}
N -1440 -280 -1400 -280 {lab=LADDER1}
N -1400 -340 -1400 -310 {lab=WELL1}
N -1400 -280 -1400 -210 {lab=LADDER1}
N -1400 -340 -1240 -340 {lab=WELL1}
N -1240 -340 -1200 -340 {lab=WELL1}
N -1200 -340 -1200 -280 {lab=WELL1}
N -1440 -180 -1440 -150 {lab=LADDER2}
N -1440 -150 -1400 -150 {lab=LADDER2}
N -1400 -210 -1400 -180 {lab=WELL2}
N -1400 -150 -1400 -80 {lab=LADDER2}
N -1400 -210 -1240 -210 {lab=WELL2}
N -1240 -210 -1200 -210 {lab=WELL2}
N -1200 -210 -1200 -150 {lab=WELL2}
N -1440 -50 -1440 -20 {lab=LADDER3}
N -1440 -20 -1400 -20 {lab=LADDER3}
N -1400 -80 -1400 -50 {lab=WELL3}
N -1400 -20 -1400 50 {lab=LADDER3}
N -1400 -80 -1240 -80 {lab=WELL3}
N -1240 -80 -1200 -80 {lab=WELL3}
N -1200 -80 -1200 -20 {lab=WELL3}
N -1440 80 -1440 110 {lab=LADDER4}
N -1440 110 -1400 110 {lab=LADDER4}
N -1400 50 -1400 80 {lab=WELL4}
N -1400 110 -1400 180 {lab=LADDER4}
N -1400 50 -1240 50 {lab=WELL4}
N -1240 50 -1200 50 {lab=WELL4}
N -1200 50 -1200 110 {lab=WELL4}
N -1440 210 -1440 240 {lab=LADDER5}
N -1440 240 -1400 240 {lab=LADDER5}
N -1400 180 -1400 210 {lab=WELL5}
N -1400 240 -1400 380 {lab=LADDER5}
N -1400 180 -1240 180 {lab=WELL5}
N -1240 180 -1200 180 {lab=WELL5}
N -1200 180 -1200 240 {lab=WELL5}
N -1640 -470 -1400 -470 {lab=TOP}
N -1200 -470 -1080 -470 {lab=TOP}
N -1080 -470 -1080 -440 {lab=TOP}
N -1200 -340 -1080 -340 {lab=TAP}
N -1080 -340 -980 -340 {lab=TAP}
N -1080 -380 -1080 -340 {lab=TAP}
N -20 -760 -20 -650 {lab=VSTORE}
N -20 -650 -20 -620 {lab=VSTORE}
N 140 -760 140 -650 {lab=VSTORE}
N 140 -650 140 -620 {lab=VSTORE}
N 340 -760 340 -650 {lab=VSTORE}
N 340 -650 340 -620 {lab=VSTORE}
N 500 -760 500 -650 {lab=VSTORE}
N 500 -650 500 -620 {lab=VSTORE}
N -20 -590 -20 -550 {lab=LEFT}
N -20 -550 20 -550 {lab=LEFT}
N 20 -550 60 -550 {lab=LEFT}
N 60 -550 140 -550 {lab=LEFT}
N 140 -550 140 -590 {lab=LEFT}
N 20 -620 20 -550 {lab=LEFT}
N 340 -590 340 -550 {lab=RIGHT}
N 340 -550 460 -550 {lab=RIGHT}
N 460 -550 500 -550 {lab=RIGHT}
N 500 -550 860 -550 {lab=RIGHT}
N 500 -590 500 -550 {lab=RIGHT}
N 460 -620 460 -550 {lab=RIGHT}
N 180 -620 340 -550 {lab=RIGHT}
N 300 -620 140 -550 {lab=LEFT}
N -500 -320 20 -320 {lab=HALF}
N 60 -550 60 -350 {lab=LEFT}
N 460 -550 460 -350 {lab=RIGHT}
N 860 -550 860 -350 {lab=RIGHT}
N 60 -320 160 -320 {lab=VSS}
N 460 -320 560 -320 {lab=VSS}
N 860 -320 960 -320 {lab=VSS}
N 420 -320 400 -320 {lab=VREF}
N 820 -320 800 -320 {lab=TAP}
N 460 -290 460 -255 {lab=SREF}
N 460 -255 460 -220 {lab=SREF}
N 860 -290 860 -120 {lab=TAIL}
N 460 -255 620 -255 {lab=SREF}
N 420 -190 400 -190 {lab=AWAKE_B}
N 460 -190 560 -190 {lab=VSS}
N 620 -470 620 -440 {lab=VSTORE}
N 620 -410 620 -255 {lab=SREF}
N 580 -440 560 -440 {lab=AWAKE_B}
N 620 -440 720 -440 {lab=VSTORE}
N 60 -290 60 -120 {lab=TAIL}
N 60 -120 240 -120 {lab=TAIL}
N 240 -120 460 -120 {lab=TAIL}
N 460 -120 860 -120 {lab=TAIL}
N 460 -160 460 -120 {lab=TAIL}
N 240 -120 240 -90 {lab=TAIL}
N 200 -60 180 -60 {lab=NBIAS}
N 240 -60 340 -60 {lab=VSS}
N 240 -30 240 380 {lab=VSS}
N 1300 -760 1300 -650 {lab=VSTORE}
N 1300 -650 1300 -620 {lab=VSTORE}
N 1300 -590 1300 -550 {lab=AWAKE_B}
N 1300 -550 1300 -510 {lab=AWAKE_B}
N 1300 -550 1260 -550 {lab=AWAKE_B}
N 1340 -620 1340 -550 {lab=AWAKE}
N 1340 -550 1340 -480 {lab=AWAKE}
N 1340 -550 1380 -550 {lab=AWAKE}
N 1300 -480 1190 -480 {lab=VSS}
N 1300 -450 1300 380 {lab=VSS}
N 1800 -760 1800 -650 {lab=VSTORE}
N 1800 -650 1800 -620 {lab=VSTORE}
N 1760 -620 1740 -620 {lab=RIGHT}
N 1760 -480 1740 -480 {lab=NBIAS}
N 1800 -480 1900 -480 {lab=VSS}
N 1800 -590 1800 -550 {lab=ASLEEP}
N 1800 -550 1800 -510 {lab=ASLEEP}
N 1800 -550 1930 -550 {lab=ASLEEP}
N 1930 -550 2060 -550 {lab=ASLEEP}
N 1800 -450 1800 380 {lab=VSS}
N 2100 -760 2100 -650 {lab=VSTORE}
N 2100 -650 2100 -620 {lab=VSTORE}
N 2060 -620 2060 -550 {lab=ASLEEP}
N 2060 -550 2060 -480 {lab=ASLEEP}
N 2100 -590 2100 -550 {lab=TRIP}
N 2100 -550 2100 -510 {lab=TRIP}
N 2100 -550 2400 -550 {lab=TRIP}
N 2100 -480 2200 -480 {lab=VSS}
N 2100 -450 2100 380 {lab=VSS}
N -2500 350 -2500 380 {lab=VSS}
N -2400 350 -2400 380 {lab=VSS}
N -2300 350 -2300 380 {lab=VSS}
N -400 350 -400 380 {lab=VSS}
N -300 350 -300 380 {lab=VSS}
N -200 350 -200 380 {lab=VSS}
N -100 350 -100 380 {lab=VSS}
N 1700 350 1700 380 {lab=VSS}
N -2700 -760 -2420 -760 {lab=VSTORE}
N -2420 -760 -2040 -760 {lab=VSTORE}
N -2040 -760 -1840 -760 {lab=VSTORE}
N -1840 -760 -1640 -760 {lab=VSTORE}
N -1640 -760 -20 -760 {lab=VSTORE}
N -20 -760 140 -760 {lab=VSTORE}
N 140 -760 340 -760 {lab=VSTORE}
N 340 -760 500 -760 {lab=VSTORE}
N 500 -760 1300 -760 {lab=VSTORE}
N 1300 -760 1800 -760 {lab=VSTORE}
N 1800 -760 2100 -760 {lab=VSTORE}
N 2100 -760 2400 -760 {lab=VSTORE}
N -2700 380 -2500 380 {lab=VSS}
N -2500 380 -2400 380 {lab=VSS}
N -2400 380 -2300 380 {lab=VSS}
N -2300 380 -2280 380 {lab=VSS}
N -2280 380 -1640 380 {lab=VSS}
N -1640 380 -1400 380 {lab=VSS}
N -1400 380 -400 380 {lab=VSS}
N -400 380 -300 380 {lab=VSS}
N -300 380 -200 380 {lab=VSS}
N -200 380 -100 380 {lab=VSS}
N -100 380 240 380 {lab=VSS}
N 240 380 1300 380 {lab=VSS}
N 1300 380 1700 380 {lab=VSS}
N 1700 380 1800 380 {lab=VSS}
N 1800 380 2100 380 {lab=VSS}
N 2100 380 2400 380 {lab=VSS}

C {lab_wire.sym} -2240 -620 0 0 {name=l1 lab=BDIODE}
C {lab_pin.sym} -2320 -440 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -2150 -440 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} -1980 -440 0 1 {name=l4 lab=VREF}
C {lab_wire.sym} -2360 -380 0 0 {name=l5 lab=BTAIL}
C {lab_pin.sym} -2340 -320 0 0 {name=l6 lab=NBIAS}
C {lab_pin.sym} -2180 -320 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -1700 -620 0 0 {name=l8 lab=PBIAS}
C {lab_wire.sym} -1720 -570 0 0 {name=l9 lab=BFEED}
C {lab_pin.sym} -1540 -520 0 1 {name=l10 lab=VSTORE}
C {lab_wire.sym} -1990 -520 0 0 {name=l11 lab=BGATE}
C {lab_wire.sym} -1540 -470 0 0 {name=l12 lab=TOP}
C {lab_pin.sym} -1700 -200 0 0 {name=l13 lab=NBIAS}
C {lab_pin.sym} -1540 -200 0 1 {name=l14 lab=VSS}
C {lab_wire.sym} -1400 -245 0 0 {name=l16 lab=N2}
C {lab_wire.sym} -1400 -115 0 0 {name=l18 lab=N3}
C {lab_wire.sym} -1400 15 0 0 {name=l20 lab=N4}
C {lab_wire.sym} -1400 145 0 0 {name=l22 lab=N5}
C {lab_pin.sym} -980 -340 0 1 {name=l25 lab=TAP}
C {lab_wire.sym} 100 -550 0 0 {name=l26 lab=LEFT}
C {lab_wire.sym} 400 -550 0 0 {name=l27 lab=RIGHT}
C {lab_pin.sym} 160 -320 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 560 -320 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 960 -320 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 400 -320 0 0 {name=l31 lab=VREF}
C {lab_pin.sym} 800 -320 0 0 {name=l32 lab=TAP}
C {lab_wire.sym} 540 -255 0 0 {name=l33 lab=SREF}
C {lab_pin.sym} 400 -190 0 0 {name=l34 lab=AWAKE_B}
C {lab_pin.sym} 560 -190 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 560 -440 0 0 {name=l36 lab=AWAKE_B}
C {lab_pin.sym} 720 -440 0 1 {name=l37 lab=VSTORE}
C {lab_wire.sym} 150 -120 0 0 {name=l38 lab=TAIL}
C {lab_pin.sym} 180 -60 0 0 {name=l39 lab=NBIAS}
C {lab_pin.sym} 340 -60 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 1260 -550 0 0 {name=l41 lab=AWAKE_B}
C {lab_pin.sym} 1380 -550 0 1 {name=l42 lab=AWAKE}
C {lab_pin.sym} 1190 -480 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1740 -620 0 0 {name=l44 lab=RIGHT}
C {lab_pin.sym} 1740 -480 0 0 {name=l45 lab=NBIAS}
C {lab_pin.sym} 1900 -480 0 1 {name=l46 lab=VSS}
C {lab_wire.sym} 1930 -550 0 0 {name=l47 lab=ASLEEP}
C {lab_pin.sym} 2200 -480 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} -2500 290 0 0 {name=l49 lab=BGATE}
C {lab_pin.sym} -2400 290 0 0 {name=l50 lab=TOP}
C {lab_pin.sym} -2300 290 0 0 {name=l51 lab=TAP}
C {lab_pin.sym} -400 290 0 0 {name=l52 lab=LEFT}
C {lab_pin.sym} -300 290 0 0 {name=l53 lab=RIGHT}
C {lab_pin.sym} -200 290 0 0 {name=l54 lab=TAIL}
C {lab_pin.sym} -100 290 0 0 {name=l55 lab=AWAKE_B}
C {lab_pin.sym} 1700 290 0 0 {name=l56 lab=ASLEEP}

C {iopin.sym} -2700 -760 0 1 {name=p1 lab=VSTORE}
C {iopin.sym} -2700 380 0 1 {name=p2 lab=VSS}
C {ipin.sym} -500 -320 0 0 {name=p3 lab=HALF}
C {ipin.sym} -2700 -640 0 0 {name=p4 lab=VREF}
C {ipin.sym} -2700 -560 0 0 {name=p5 lab=AWAKE}
C {ipin.sym} -2700 -680 0 0 {name=p6 lab=PBIAS}
C {ipin.sym} -2700 -600 0 0 {name=p7 lab=NBIAS}
C {opin.sym} 2400 -550 0 0 {name=p8 lab=TRIP}
C {iopin.sym} -1200 -410 0 0 {name=p9 lab=TOP}
C {iopin.sym} -1200 -280 0 0 {name=p10 lab=TAP}
C {iopin.sym} -1200 -150 0 0 {name=p11 lab=N2}
C {iopin.sym} -1200 -20 0 0 {name=p12 lab=N3}
C {iopin.sym} -1200 110 0 0 {name=p13 lab=N4}
C {iopin.sym} -1200 240 0 0 {name=p14 lab=N5}
C {sg13g2_pr/sg13_lv_pmos.sym} -2400 -620 0 1 {name=M4 l=16u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -2060 -620 0 0 {name=M5 l=16u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -2440 -440 0 0 {name=M1 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -2020 -440 0 1 {name=M2 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -2300 -320 0 0 {name=M3 l=80u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -1860 -620 0 0 {name=M7 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1660 -620 0 0 {name=M6 l=10u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1660 -520 0 0 {name=M8 l=3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1780 -410 0 0 {name=C1 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1660 -200 0 0 {name=M9 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1420 -440 0 0 {name=M10 l=6u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1420 -310 0 0 {name=M11 l=6u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1420 -180 0 0 {name=M12 l=6u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1420 -50 0 0 {name=M13 l=6u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1420 80 0 0 {name=M14 l=6u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1420 210 0 0 {name=M15 l=6u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1080 -410 0 0 {name=C2 model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -620 0 1 {name=M24 l=2.8u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -620 0 1 {name=M27 l=2.8u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -620 0 0 {name=M26 l=2.8u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -620 0 0 {name=M25 l=2.8u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -320 0 0 {name=M16 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -320 0 0 {name=M17 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -320 0 0 {name=M18 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -190 0 0 {name=M19 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -440 0 0 {name=M21 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -60 0 0 {name=M23 l=10u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -620 0 1 {name=M28 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 -480 0 1 {name=M29 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -620 0 0 {name=M30 l=1.4u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -480 0 0 {name=M31 l=10u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 -620 0 0 {name=M32 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 -480 0 0 {name=M33 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -2500 320 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -2400 320 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -2300 320 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -400 320 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -300 320 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -200 320 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -100 320 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1700 320 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
