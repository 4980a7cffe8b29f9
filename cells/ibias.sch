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
ibias.sch  nanoamp current reference with start-up
------------------------------------------------------------} -1420 -960 0 0 0.3 0.3 {}
T {start-up} -1300 -800 0 0 0.25 0.25 {}
T {mirror, four units in series per branch} 100 -800 0 0 0.25 0.25 {}
T {weak-inversion pair
and self-cascode} -200 -330 0 0 0.25 0.25 {}
T {bias-running detector} 1600 -800 0 0 0.25 0.25 {}
T {RESET and BIAS_OK} 2340 -800 0 0 0.25 0.25 {}
T {wire loads} -830 -60 0 0 0.25 0.25 {}
T {The sense node carries about 1 pF so that the injector's release is slow enough for the solver to follow,
and okq 1 pF for the same reason. RESET is tied to storage so that a rise faster than its pull-up can follow
still asserts it, and BIAS_OK to ground so that it stays low meanwhile. okq is high only while the core's
mirror out-pulls an off thin-oxide leak, behind a thick-oxide level gate. RESET reads okq against storage
with a thin-oxide pull-up that conducts from 0.2 V and a thick-oxide pull-down that cannot.} -1420 230 0 0 0.2 0.2 {}

N -1420 -700 -1180 -700 {lab=VSTORE}
N -1180 -700 -820 -700 {lab=VSTORE}
N -820 -700 120 -700 {lab=VSTORE}
N 120 -700 160 -700 {lab=VSTORE}
N 160 -700 420 -700 {lab=VSTORE}
N 420 -700 460 -700 {lab=VSTORE}
N 460 -700 720 -700 {lab=VSTORE}
N 720 -700 760 -700 {lab=VSTORE}
N 760 -700 1120 -700 {lab=VSTORE}
N 1120 -700 1160 -700 {lab=VSTORE}
N 1160 -700 1620 -700 {lab=VSTORE}
N 1620 -700 2420 -700 {lab=VSTORE}
N 2420 -700 2560 -700 {lab=VSTORE}
N 2560 -700 2760 -700 {lab=VSTORE}
N 2760 -700 3100 -700 {lab=VSTORE}
N -1420 160 -1260 160 {lab=VSS}
N -1260 160 -1180 160 {lab=VSS}
N -1180 160 -1140 160 {lab=VSS}
N -1140 160 -980 160 {lab=VSS}
N -980 160 -800 160 {lab=VSS}
N -800 160 -660 160 {lab=VSS}
N -660 160 120 160 {lab=VSS}
N 120 160 200 160 {lab=VSS}
N 200 160 320 160 {lab=VSS}
N 320 160 440 160 {lab=VSS}
N 440 160 560 160 {lab=VSS}
N 560 160 720 160 {lab=VSS}
N 720 160 1120 160 {lab=VSS}
N 1120 160 1180 160 {lab=VSS}
N 1180 160 1300 160 {lab=VSS}
N 1300 160 1460 160 {lab=VSS}
N 1460 160 1560 160 {lab=VSS}
N 1560 160 1620 160 {lab=VSS}
N 1620 160 1700 160 {lab=VSS}
N 1700 160 1800 160 {lab=VSS}
N 1800 160 1930 160 {lab=VSS}
N 1930 160 2070 160 {lab=VSS}
N 2070 160 2420 160 {lab=VSS}
N 2420 160 2520 160 {lab=VSS}
N 2520 160 2760 160 {lab=VSS}
N 2760 160 2920 160 {lab=VSS}
N 2920 160 3040 160 {lab=VSS}
N 3040 160 3100 160 {lab=VSS}
N -1180 -700 -1180 -630 {lab=VSTORE}
N -1180 -630 -1180 -600 {lab=VSTORE}
N -1180 -570 -1180 -520 {lab=sense}
N -1180 -520 -1180 -500 {lab=sense}
N -1180 -500 -1180 -470 {lab=sense}
N -1180 -520 -980 -520 {lab=sense}
N -980 -520 -880 -520 {lab=sense}
N -1220 -440 -1260 -440 {lab=VSS}
N -1180 -440 -1140 -440 {lab=VSS}
N -1220 -360 -1260 -360 {lab=VSS}
N -1180 -360 -1140 -360 {lab=VSS}
N -1180 -410 -1180 -400 {lab=sleak1}
N -1180 -400 -1180 -390 {lab=sleak1}
N -1220 -280 -1260 -280 {lab=VSS}
N -1180 -280 -1140 -280 {lab=VSS}
N -1180 -330 -1180 -320 {lab=sleak2}
N -1180 -320 -1180 -310 {lab=sleak2}
N -1220 -200 -1260 -200 {lab=VSS}
N -1180 -200 -1140 -200 {lab=VSS}
N -1180 -250 -1180 -240 {lab=sleak3}
N -1180 -240 -1180 -230 {lab=sleak3}
N -1180 -170 -1180 160 {lab=VSS}
N -1260 -440 -1260 -360 {lab=VSS}
N -1260 -360 -1260 -280 {lab=VSS}
N -1260 -280 -1260 -200 {lab=VSS}
N -1260 -200 -1260 160 {lab=VSS}
N -1140 -440 -1140 -360 {lab=VSS}
N -1140 -360 -1140 -280 {lab=VSS}
N -1140 -280 -1140 -200 {lab=VSS}
N -1140 -200 -1140 160 {lab=VSS}
N -980 -520 -980 -430 {lab=sense}
N -980 -370 -980 160 {lab=VSS}
N -880 -600 -880 -520 {lab=sense}
N -880 -520 -880 -440 {lab=sense}
N -880 -440 -880 -300 {lab=sense}
N -820 -700 -820 -630 {lab=VSTORE}
N -820 -630 -820 -600 {lab=VSTORE}
N -880 -600 -860 -600 {lab=sense}
N -820 -570 -820 -500 {lab=kick}
N -820 -500 -720 -500 {lab=kick}
N -720 -500 -560 -500 {lab=kick}
N -560 -500 -400 -500 {lab=kick}
N -720 -500 -720 -470 {lab=kick}
N -880 -440 -760 -440 {lab=sense}
N -720 -410 -720 -390 {lab=gate}
N -720 -390 -680 -390 {lab=gate}
N -720 -440 -620 -440 {lab=VSTORE}
N -400 -500 -400 -470 {lab=kick}
N -880 -300 -500 -300 {lab=sense}
N -500 -300 -500 -440 {lab=sense}
N -500 -440 -440 -440 {lab=sense}
N -400 -410 -400 -390 {lab=scm}
N -400 -390 -360 -390 {lab=scm}
N -400 -440 -300 -440 {lab=VSTORE}
N 120 -700 120 -630 {lab=VSTORE}
N 80 -600 40 -600 {lab=PBIAS}
N 120 -600 160 -600 {lab=VSTORE}
N 120 -570 120 -560 {lab=pgate1}
N 120 -560 120 -550 {lab=pgate1}
N 80 -520 40 -520 {lab=PBIAS}
N 120 -520 160 -520 {lab=VSTORE}
N 120 -490 120 -480 {lab=pgate2}
N 120 -480 120 -470 {lab=pgate2}
N 80 -440 40 -440 {lab=PBIAS}
N 120 -440 160 -440 {lab=VSTORE}
N 120 -410 120 -400 {lab=pgate3}
N 120 -400 120 -390 {lab=pgate3}
N 80 -360 40 -360 {lab=PBIAS}
N 120 -360 160 -360 {lab=VSTORE}
N 40 -660 40 -600 {lab=PBIAS}
N 40 -600 40 -520 {lab=PBIAS}
N 40 -520 40 -440 {lab=PBIAS}
N 40 -440 40 -360 {lab=PBIAS}
N 160 -700 160 -600 {lab=VSTORE}
N 160 -600 160 -520 {lab=VSTORE}
N 160 -520 160 -440 {lab=VSTORE}
N 160 -440 160 -360 {lab=VSTORE}
N 420 -700 420 -630 {lab=VSTORE}
N 380 -600 340 -600 {lab=PBIAS}
N 420 -600 460 -600 {lab=VSTORE}
N 420 -570 420 -560 {lab=pdiode1}
N 420 -560 420 -550 {lab=pdiode1}
N 380 -520 340 -520 {lab=PBIAS}
N 420 -520 460 -520 {lab=VSTORE}
N 420 -490 420 -480 {lab=pdiode2}
N 420 -480 420 -470 {lab=pdiode2}
N 380 -440 340 -440 {lab=PBIAS}
N 420 -440 460 -440 {lab=VSTORE}
N 420 -410 420 -400 {lab=pdiode3}
N 420 -400 420 -390 {lab=pdiode3}
N 380 -360 340 -360 {lab=PBIAS}
N 420 -360 460 -360 {lab=VSTORE}
N 340 -660 340 -600 {lab=PBIAS}
N 340 -600 340 -520 {lab=PBIAS}
N 340 -520 340 -440 {lab=PBIAS}
N 340 -440 340 -360 {lab=PBIAS}
N 460 -700 460 -600 {lab=VSTORE}
N 460 -600 460 -520 {lab=VSTORE}
N 460 -520 460 -440 {lab=VSTORE}
N 460 -440 460 -360 {lab=VSTORE}
N 720 -700 720 -630 {lab=VSTORE}
N 680 -600 640 -600 {lab=PBIAS}
N 720 -600 760 -600 {lab=VSTORE}
N 720 -570 720 -560 {lab=pscm1}
N 720 -560 720 -550 {lab=pscm1}
N 680 -520 640 -520 {lab=PBIAS}
N 720 -520 760 -520 {lab=VSTORE}
N 720 -490 720 -480 {lab=pscm2}
N 720 -480 720 -470 {lab=pscm2}
N 680 -440 640 -440 {lab=PBIAS}
N 720 -440 760 -440 {lab=VSTORE}
N 720 -410 720 -400 {lab=pscm3}
N 720 -400 720 -390 {lab=pscm3}
N 680 -360 640 -360 {lab=PBIAS}
N 720 -360 760 -360 {lab=VSTORE}
N 640 -660 640 -600 {lab=PBIAS}
N 640 -600 640 -520 {lab=PBIAS}
N 640 -520 640 -440 {lab=PBIAS}
N 640 -440 640 -360 {lab=PBIAS}
N 760 -700 760 -600 {lab=VSTORE}
N 760 -600 760 -520 {lab=VSTORE}
N 760 -520 760 -440 {lab=VSTORE}
N 760 -440 760 -360 {lab=VSTORE}
N 1120 -700 1120 -630 {lab=VSTORE}
N 1080 -600 1040 -600 {lab=PBIAS}
N 1120 -600 1160 -600 {lab=VSTORE}
N 1120 -570 1120 -560 {lab=pnbias1}
N 1120 -560 1120 -550 {lab=pnbias1}
N 1080 -520 1040 -520 {lab=PBIAS}
N 1120 -520 1160 -520 {lab=VSTORE}
N 1120 -490 1120 -480 {lab=pnbias2}
N 1120 -480 1120 -470 {lab=pnbias2}
N 1080 -440 1040 -440 {lab=PBIAS}
N 1120 -440 1160 -440 {lab=VSTORE}
N 1120 -410 1120 -400 {lab=pnbias3}
N 1120 -400 1120 -390 {lab=pnbias3}
N 1080 -360 1040 -360 {lab=PBIAS}
N 1120 -360 1160 -360 {lab=VSTORE}
N 1040 -660 1040 -600 {lab=PBIAS}
N 1040 -600 1040 -520 {lab=PBIAS}
N 1040 -520 1040 -440 {lab=PBIAS}
N 1040 -440 1040 -360 {lab=PBIAS}
N 1160 -700 1160 -600 {lab=VSTORE}
N 1160 -600 1160 -520 {lab=VSTORE}
N 1160 -520 1160 -440 {lab=VSTORE}
N 1160 -440 1160 -360 {lab=VSTORE}
N 40 -660 340 -660 {lab=PBIAS}
N 340 -660 640 -660 {lab=PBIAS}
N 640 -660 1040 -660 {lab=PBIAS}
N 1040 -660 1400 -660 {lab=PBIAS}
N 120 -330 120 -290 {lab=gate}
N 120 -290 120 -280 {lab=gate}
N 120 -280 120 -230 {lab=gate}
N 120 -200 120 -170 {lab=VSS}
N 120 -170 120 160 {lab=VSS}
N 120 -280 300 -280 {lab=gate}
N 300 -280 300 -200 {lab=gate}
N 300 -200 300 -100 {lab=gate}
N 160 -200 300 -200 {lab=gate}
N 300 -200 380 -200 {lab=gate}
N 340 -360 340 -300 {lab=PBIAS}
N 340 -300 420 -300 {lab=PBIAS}
N 420 -330 420 -300 {lab=PBIAS}
N 420 -300 420 -230 {lab=PBIAS}
N 420 -200 500 -200 {lab=VSS}
N 420 -170 420 -150 {lab=cascode}
N 420 -150 420 -130 {lab=cascode}
N 300 -100 380 -100 {lab=gate}
N 420 -100 500 -100 {lab=VSS}
N 720 -330 720 -290 {lab=scm}
N 720 -290 720 -280 {lab=scm}
N 720 -280 720 -190 {lab=scm}
N 720 -160 620 -160 {lab=VSS}
N 720 -130 720 -70 {lab=degen}
N 720 -40 720 -10 {lab=VSS}
N 720 -10 720 160 {lab=VSS}
N 420 -70 620 -70 {lab=degen}
N 620 -70 720 -70 {lab=degen}
N 720 -280 800 -280 {lab=scm}
N 800 -280 800 -160 {lab=scm}
N 800 -160 800 -40 {lab=scm}
N 760 -160 800 -160 {lab=scm}
N 760 -40 800 -40 {lab=scm}
N 1120 -330 1120 -280 {lab=NBIAS}
N 1120 -280 1120 -230 {lab=NBIAS}
N 1020 -200 1080 -200 {lab=NBIAS}
N 1120 -200 1180 -200 {lab=VSS}
N 1120 -170 1120 -160 {lab=ndiode1}
N 1120 -160 1120 -150 {lab=ndiode1}
N 1020 -120 1080 -120 {lab=NBIAS}
N 1120 -120 1180 -120 {lab=VSS}
N 1120 -90 1120 -80 {lab=ndiode2}
N 1120 -80 1120 -70 {lab=ndiode2}
N 1020 -40 1080 -40 {lab=NBIAS}
N 1120 -40 1120 -10 {lab=VSS}
N 1120 -10 1120 160 {lab=VSS}
N 1180 -200 1180 -120 {lab=VSS}
N 1180 -120 1180 160 {lab=VSS}
N 1120 -280 1020 -280 {lab=NBIAS}
N 1020 -280 1020 -200 {lab=NBIAS}
N 1020 -200 1020 -120 {lab=NBIAS}
N 1020 -120 1020 -40 {lab=NBIAS}
N 1120 -280 1400 -280 {lab=NBIAS}
N 1620 -700 1620 -630 {lab=VSTORE}
N 1620 -630 1620 -600 {lab=VSTORE}
N 1620 -570 1620 -540 {lab=oklevel}
N 1620 -540 1620 -510 {lab=oklevel}
N 1620 -540 1800 -540 {lab=oklevel}
N 1800 -540 1920 -540 {lab=oklevel}
N 1920 -540 1920 -510 {lab=oklevel}
N 1620 -480 1700 -480 {lab=VSTORE}
N 1920 -480 2000 -480 {lab=VSTORE}
N 1620 -450 1620 -400 {lab=okq}
N 1620 -400 1620 -330 {lab=okq}
N 1920 -450 1920 -400 {lab=okq}
N 1620 -400 1800 -400 {lab=okq}
N 1800 -400 1920 -400 {lab=okq}
N 1920 -400 2070 -400 {lab=okq}
N 2070 -400 2200 -400 {lab=okq}
N 2200 -400 2340 -400 {lab=okq}
N 1580 -300 1560 -300 {lab=VSS}
N 1560 -300 1560 160 {lab=VSS}
N 1620 -300 1620 -270 {lab=VSS}
N 1620 -270 1620 160 {lab=VSS}
N 1800 -400 1800 -330 {lab=okq}
N 1800 -270 1800 160 {lab=VSS}
N 2070 -400 2070 -330 {lab=okq}
N 2070 -300 2150 -300 {lab=VSTORE}
N 2070 -270 2070 160 {lab=VSS}
N 2420 -700 2420 -530 {lab=VSTORE}
N 2420 -530 2420 -500 {lab=VSTORE}
N 2420 -470 2420 -400 {lab=RESET}
N 2420 -400 2420 -330 {lab=RESET}
N 2420 -300 2420 -270 {lab=VSS}
N 2420 -270 2420 160 {lab=VSS}
N 2340 -500 2340 -400 {lab=okq}
N 2340 -400 2340 -300 {lab=okq}
N 2340 -500 2380 -500 {lab=okq}
N 2340 -300 2380 -300 {lab=okq}
N 2560 -700 2560 -590 {lab=VSTORE}
N 2560 -530 2560 -400 {lab=RESET}
N 2560 -400 2560 -200 {lab=RESET}
N 2560 -200 2590 -200 {lab=RESET}
N 2420 -400 2560 -400 {lab=RESET}
N 2560 -400 2680 -400 {lab=RESET}
N 2760 -700 2760 -530 {lab=VSTORE}
N 2760 -530 2760 -500 {lab=VSTORE}
N 2760 -470 2760 -400 {lab=BIAS_OK}
N 2760 -400 2760 -330 {lab=BIAS_OK}
N 2760 -300 2760 -270 {lab=VSS}
N 2760 -270 2760 160 {lab=VSS}
N 2680 -500 2680 -400 {lab=RESET}
N 2680 -400 2680 -300 {lab=RESET}
N 2680 -500 2720 -500 {lab=RESET}
N 2680 -300 2720 -300 {lab=RESET}
N 2760 -400 2920 -400 {lab=BIAS_OK}
N 2920 -400 3040 -400 {lab=BIAS_OK}
N 2920 -400 2920 -330 {lab=BIAS_OK}
N 2920 -270 2920 160 {lab=VSS}
N -800 90 -800 160 {lab=VSS}
N -660 90 -660 160 {lab=VSS}
N 200 90 200 160 {lab=VSS}
N 320 90 320 160 {lab=VSS}
N 440 90 440 160 {lab=VSS}
N 560 90 560 160 {lab=VSS}
N 1300 90 1300 160 {lab=VSS}
N 1460 90 1460 160 {lab=VSS}
N 1700 90 1700 160 {lab=VSS}
N 1930 90 1930 160 {lab=VSS}
N 2520 90 2520 160 {lab=VSS}
N 3040 90 3040 160 {lab=VSS}

C {iopin.sym} -1420 -700 0 1 {name=p1 lab=VSTORE}
C {iopin.sym} -1420 160 0 1 {name=p2 lab=VSS}
C {opin.sym} 1400 -660 0 0 {name=p3 lab=PBIAS}
C {opin.sym} 1400 -280 0 0 {name=p4 lab=NBIAS}
C {opin.sym} 3040 -400 0 0 {name=p5 lab=BIAS_OK}
C {opin.sym} 2590 -200 0 0 {name=p6 lab=RESET}
C {lab_pin.sym} -1220 -600 0 0 {name=l1 lab=PBIAS}
C {lab_wire.sym} -1180 -500 0 0 {name=l2 lab=sense}
C {lab_wire.sym} -1180 -400 0 0 {name=l3 lab=sleak1}
C {lab_wire.sym} -1180 -320 0 0 {name=l4 lab=sleak2}
C {lab_wire.sym} -1180 -240 0 0 {name=l5 lab=sleak3}
C {lab_wire.sym} -560 -500 0 0 {name=l6 lab=kick}
C {lab_pin.sym} -680 -390 0 1 {name=l7 lab=gate}
C {lab_pin.sym} -620 -440 0 1 {name=l8 lab=VSTORE}
C {lab_pin.sym} -360 -390 0 1 {name=l9 lab=scm}
C {lab_pin.sym} -300 -440 0 1 {name=l10 lab=VSTORE}
C {lab_wire.sym} 120 -560 0 0 {name=l11 lab=pgate1}
C {lab_wire.sym} 120 -480 0 0 {name=l12 lab=pgate2}
C {lab_wire.sym} 120 -400 0 0 {name=l13 lab=pgate3}
C {lab_wire.sym} 420 -560 0 0 {name=l14 lab=pdiode1}
C {lab_wire.sym} 420 -480 0 0 {name=l15 lab=pdiode2}
C {lab_wire.sym} 420 -400 0 0 {name=l16 lab=pdiode3}
C {lab_wire.sym} 720 -560 0 0 {name=l17 lab=pscm1}
C {lab_wire.sym} 720 -480 0 0 {name=l18 lab=pscm2}
C {lab_wire.sym} 720 -400 0 0 {name=l19 lab=pscm3}
C {lab_wire.sym} 1120 -560 0 0 {name=l20 lab=pnbias1}
C {lab_wire.sym} 1120 -480 0 0 {name=l21 lab=pnbias2}
C {lab_wire.sym} 1120 -400 0 0 {name=l22 lab=pnbias3}
C {lab_wire.sym} 120 -290 0 0 {name=l23 lab=gate}
C {lab_pin.sym} 500 -200 0 1 {name=l24 lab=VSS}
C {lab_wire.sym} 420 -150 0 0 {name=l25 lab=cascode}
C {lab_pin.sym} 500 -100 0 1 {name=l26 lab=VSS}
C {lab_wire.sym} 720 -290 0 0 {name=l27 lab=scm}
C {lab_pin.sym} 620 -160 0 0 {name=l28 lab=VSS}
C {lab_wire.sym} 620 -70 0 0 {name=l29 lab=degen}
C {lab_wire.sym} 1120 -160 0 0 {name=l30 lab=ndiode1}
C {lab_wire.sym} 1120 -80 0 0 {name=l31 lab=ndiode2}
C {lab_pin.sym} 1580 -600 0 0 {name=l32 lab=VSS}
C {lab_wire.sym} 1800 -540 0 0 {name=l33 lab=oklevel}
C {lab_pin.sym} 1580 -480 0 0 {name=l34 lab=PBIAS}
C {lab_pin.sym} 1700 -480 0 1 {name=l35 lab=VSTORE}
C {lab_pin.sym} 1880 -480 0 0 {name=l36 lab=PBIAS}
C {lab_pin.sym} 2000 -480 0 1 {name=l37 lab=VSTORE}
C {lab_wire.sym} 2200 -400 0 0 {name=l38 lab=okq}
C {lab_pin.sym} 2030 -300 0 0 {name=l39 lab=VSTORE}
C {lab_pin.sym} 2150 -300 0 1 {name=l40 lab=VSTORE}
C {lab_pin.sym} -800 30 0 0 {name=l41 lab=sense}
C {lab_pin.sym} -660 30 0 0 {name=l42 lab=kick}
C {lab_pin.sym} 200 30 0 0 {name=l43 lab=gate}
C {lab_pin.sym} 320 30 0 0 {name=l44 lab=cascode}
C {lab_pin.sym} 440 30 0 0 {name=l45 lab=degen}
C {lab_pin.sym} 560 30 0 0 {name=l46 lab=scm}
C {lab_pin.sym} 1300 30 0 0 {name=l47 lab=PBIAS}
C {lab_pin.sym} 1460 30 0 0 {name=l48 lab=NBIAS}
C {lab_pin.sym} 1700 30 0 0 {name=l49 lab=oklevel}
C {lab_pin.sym} 1930 30 0 0 {name=l50 lab=okq}
C {lab_pin.sym} 2520 30 0 0 {name=l51 lab=RESET}
C {lab_pin.sym} 3040 30 0 0 {name=l52 lab=BIAS_OK}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=M1 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M1 to M4, PBIAS
diode: four 1/10 um
units in series
make a quarter unit} 510 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -520 0 0 {name=M2 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -440 0 0 {name=M3 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -360 0 0 {name=M4 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -600 0 0 {name=M5 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M5 to M8, a quarter
unit into the pair
diode} 210 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -520 0 0 {name=M6 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -440 0 0 {name=M7 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -360 0 0 {name=M8 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -600 0 0 {name=M9 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M9 to M12, a quarter
unit into the
self-cascode} 810 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -520 0 0 {name=M10 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -440 0 0 {name=M11 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -360 0 0 {name=M12 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -600 0 0 {name=M13 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M13 to M16, a quarter
unit into the NBIAS
diode} 1210 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -520 0 0 {name=M14 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -440 0 0 {name=M15 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -360 0 0 {name=M16 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 -200 0 1 {name=M17 l=5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {HV diode,
sharp turn-off} -60 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=M18 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode against
drain pull} 440 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 0 {name=M19 l=5u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {8x pair device, four
fingers: PTAT drop at degen} 440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -160 0 1 {name=M20 l=350u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {moderate inversion,
sets I_unit} 820 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -40 0 1 {name=M21 l=350u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {triode under the
PTAT drop} 820 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -200 0 0 {name=M22 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M22 to M24, three
units: match a unit
sink at 4x} 1210 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -120 0 0 {name=M23 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -40 0 0 {name=M24 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -600 0 0 {name=M25 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {core-running
sense, a unit} -1090 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 -440 0 0 {name=M26 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M26 to M29,
leakage pull-down,
gates off} -1400 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 -360 0 0 {name=M27 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 -280 0 0 {name=M28 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 -200 0 0 {name=M29 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -840 -600 0 0 {name=M30 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {injector while
the core is off} -730 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -740 -440 0 0 {name=M31 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {into the pair diode} -690 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -440 0 0 {name=M32 l=160u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {into the self-cascode,
long so that its release
barely moves the core} -370 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -600 0 0 {name=M33 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {thick oxide, passes
nothing below about 0.45 V} 1710 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -480 0 0 {name=M34 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M34 and M35, two
units against the leak} 1640 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -480 0 0 {name=M35 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -300 0 0 {name=M36 l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {off leak, 5 pA
at ss 0 C, 1 nA
at ff 70 C} 1440 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 -300 0 0 {name=M37 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drains okq when
a collapse leaves
it above storage} 2090 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -500 0 0 {name=M38 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {thin oxide, on once okq
is 0.2 V under storage} 2180 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -300 0 0 {name=M39 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {thick oxide, ignores
a stale okq below 0.4 V} 2440 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 -500 0 0 {name=M40 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {thin oxide,
defined from 0.2 V} 2870 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 -300 0 0 {name=M41 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M40} 2770 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 60 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
T {bias line to
the blocks} 1310 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1460 60 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
T {bias line to
the blocks} 1470 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3040 60 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
T {line to
the driver} 3050 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 60 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
T {wire} 210 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 440 60 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
T {wire} 450 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 560 60 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
T {wire} 570 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 60 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
T {wire} 330 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -800 60 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
T {wire} -790 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1930 60 0 0 {name=C9 model=cparasitic C=1f spiceprefix=X}
T {wire} 1940 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -660 60 0 0 {name=C10 model=cparasitic C=1f spiceprefix=X}
T {wire} -650 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 60 0 0 {name=C11 model=cparasitic C=1f spiceprefix=X}
T {wire} 1710 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2520 60 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
T {line to
the driver} 2530 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -980 -400 0 0 {name=C13 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
T {about 1 pF, slows
the injector release} -960 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2560 -560 2 0 {name=C14 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
T {about 40 fF to storage,
follows a fast rise} 2600 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2920 -300 0 0 {name=C15 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
T {about 25 fF, holds
BIAS_OK low on a
fast rise} 2940 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -300 0 0 {name=C16 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
T {about 1 pF, so that okq
moves over milliseconds} 1700 -230 0 0 0.2 0.2 {}
