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
vref.sch  threshold-difference reference with 4-bit trim
------------------------------------------------------------} -1700 -1160 0 0 0.3 0.3 {}
T {quarter-unit bias and boost} -1300 -1000 0 0 0.25 0.25 {}
T {not used inside the reference} -1680 -760 0 0 0.2 0.2 {}
T {HV threshold less LV threshold} -600 -1000 0 0 0.25 0.25 {}
T {trim inverters, thick-oxide pull-downs for low leakage} -1600 -340 0 0 0.25 0.25 {}
T {switch tree on the follower drains, TRIM3 nearest the cascode} 200 -1000 0 0 0.25 0.25 {}
T {followers, one per code} -220 160 0 0 0.25 0.25 {}
T {M49 to M64, 2 um long: the widths step by 1.212
from 6.2 um at code 8, and that ratio sets the step} 2600 300 0 0 0.2 0.2 {}
T {wire loads} 500 310 0 0 0.25 0.25 {}
T {C11 to C43: 5 fF of local wire on every node between
series devices, since ngspice's step control fails on
a node with no capacitance of its own when a loop snaps} 2760 440 0 0 0.2 0.2 {}
T {Until the driver arms, a unit more current charges the anchor, so VREF settles in a fifth of the time
and overshoots upward, the safe side. The boost node swings between a bias unit and storage as ARM opens
its switch, and C44 gives that edge microseconds, so the solver can follow it.} -1700 960 0 0 0.2 0.2 {}

N -1700 -900 -1180 -900 {lab=VSTORE}
N -1180 -900 -1140 -900 {lab=VSTORE}
N -1140 -900 -880 -900 {lab=VSTORE}
N -880 -900 -840 -900 {lab=VSTORE}
N -840 -900 -380 -900 {lab=VSTORE}
N -380 -900 1820 -900 {lab=VSTORE}
N 1820 -900 3700 -900 {lab=VSTORE}
N -1700 900 -1430 900 {lab=VSS}
N -1430 900 -1130 900 {lab=VSS}
N -1130 900 -830 900 {lab=VSS}
N -830 900 -530 900 {lab=VSS}
N -530 900 140 900 {lab=VSS}
N 140 900 460 900 {lab=VSS}
N 460 900 670 900 {lab=VSS}
N 670 900 880 900 {lab=VSS}
N 880 900 1090 900 {lab=VSS}
N 1090 900 1300 900 {lab=VSS}
N 1300 900 1510 900 {lab=VSS}
N 1510 900 1720 900 {lab=VSS}
N 1720 900 1930 900 {lab=VSS}
N 1930 900 2140 900 {lab=VSS}
N 2140 900 2350 900 {lab=VSS}
N 2350 900 2560 900 {lab=VSS}
N 2560 900 2640 900 {lab=VSS}
N 2640 900 3700 900 {lab=VSS}
N -1700 -860 -1260 -860 {lab=PBIAS}
N -1260 -860 -960 -860 {lab=PBIAS}
N -1180 -900 -1180 -830 {lab=VSTORE}
N -1220 -800 -1260 -800 {lab=PBIAS}
N -1180 -800 -1140 -800 {lab=VSTORE}
N -1180 -770 -1180 -760 {lab=panchor1}
N -1180 -760 -1180 -750 {lab=panchor1}
N -1220 -720 -1260 -720 {lab=PBIAS}
N -1180 -720 -1140 -720 {lab=VSTORE}
N -1180 -690 -1180 -680 {lab=panchor2}
N -1180 -680 -1180 -670 {lab=panchor2}
N -1220 -640 -1260 -640 {lab=PBIAS}
N -1180 -640 -1140 -640 {lab=VSTORE}
N -1180 -610 -1180 -600 {lab=panchor3}
N -1180 -600 -1180 -590 {lab=panchor3}
N -1220 -560 -1260 -560 {lab=PBIAS}
N -1180 -560 -1140 -560 {lab=VSTORE}
N -1260 -860 -1260 -800 {lab=PBIAS}
N -1260 -800 -1260 -720 {lab=PBIAS}
N -1260 -720 -1260 -640 {lab=PBIAS}
N -1260 -640 -1260 -560 {lab=PBIAS}
N -1140 -900 -1140 -800 {lab=VSTORE}
N -1140 -800 -1140 -720 {lab=VSTORE}
N -1140 -720 -1140 -640 {lab=VSTORE}
N -1140 -640 -1140 -560 {lab=VSTORE}
N -1180 -530 -1180 -490 {lab=anchor}
N -1180 -490 -1180 -450 {lab=anchor}
N -1180 -420 -1180 -390 {lab=VSS}
N -1180 -390 -1180 -360 {lab=VSS}
N -1140 -420 -1100 -420 {lab=anchor}
N -1100 -420 -1100 -490 {lab=anchor}
N -1180 -490 -1100 -490 {lab=anchor}
N -1100 -490 -1000 -490 {lab=anchor}
N -1000 -490 -880 -490 {lab=anchor}
N -880 -490 -460 -490 {lab=anchor}
N -880 -900 -880 -830 {lab=VSTORE}
N -880 -830 -880 -800 {lab=VSTORE}
N -960 -860 -960 -800 {lab=PBIAS}
N -960 -800 -920 -800 {lab=PBIAS}
N -880 -770 -880 -740 {lab=boost}
N -880 -740 -880 -730 {lab=boost}
N -880 -700 -840 -700 {lab=VSTORE}
N -840 -700 -840 -900 {lab=VSTORE}
N -880 -670 -880 -490 {lab=anchor}
N -380 -900 -380 -830 {lab=VSTORE}
N -380 -800 -280 -800 {lab=VSS}
N -380 -770 -380 -740 {lab=fixedtop}
N -380 -740 -380 -730 {lab=fixedtop}
N -380 -700 -280 -700 {lab=VSS}
N -380 -670 -380 -630 {lab=VREF0}
N -380 -630 -380 -590 {lab=VREF0}
N -380 -560 -380 -530 {lab=VSS}
N -380 -530 -380 -360 {lab=VSS}
N -460 -800 -460 -700 {lab=anchor}
N -460 -700 -460 -560 {lab=anchor}
N -460 -560 -460 -490 {lab=anchor}
N -460 -800 -420 -800 {lab=anchor}
N -460 -700 -420 -700 {lab=anchor}
N -460 -560 -420 -560 {lab=anchor}
N -380 -630 100 -630 {lab=VREF0}
N -1180 -360 -380 -360 {lab=VSS}
N -1700 -260 -1430 -260 {lab=VSTORE}
N -1430 -260 -1130 -260 {lab=VSTORE}
N -1130 -260 -830 -260 {lab=VSTORE}
N -830 -260 -530 -260 {lab=VSTORE}
N -530 -260 -200 -260 {lab=VSTORE}
N -1430 -260 -1430 -210 {lab=VSTORE}
N -1430 -210 -1430 -180 {lab=VSTORE}
N -1430 -150 -1430 -110 {lab=trim3_inverted}
N -1430 -110 -1430 -70 {lab=trim3_inverted}
N -1430 -40 -1430 -10 {lab=VSS}
N -1430 -10 -1430 900 {lab=VSS}
N -1510 -180 -1510 -110 {lab=TRIM3}
N -1510 -110 -1510 -40 {lab=TRIM3}
N -1510 -180 -1470 -180 {lab=TRIM3}
N -1510 -40 -1470 -40 {lab=TRIM3}
N -1130 -260 -1130 -210 {lab=VSTORE}
N -1130 -210 -1130 -180 {lab=VSTORE}
N -1130 -150 -1130 -110 {lab=trim2_inverted}
N -1130 -110 -1130 -70 {lab=trim2_inverted}
N -1130 -40 -1130 -10 {lab=VSS}
N -1130 -10 -1130 900 {lab=VSS}
N -1210 -180 -1210 -110 {lab=TRIM2}
N -1210 -110 -1210 -40 {lab=TRIM2}
N -1210 -180 -1170 -180 {lab=TRIM2}
N -1210 -40 -1170 -40 {lab=TRIM2}
N -830 -260 -830 -210 {lab=VSTORE}
N -830 -210 -830 -180 {lab=VSTORE}
N -830 -150 -830 -110 {lab=trim1_inverted}
N -830 -110 -830 -70 {lab=trim1_inverted}
N -830 -40 -830 -10 {lab=VSS}
N -830 -10 -830 900 {lab=VSS}
N -910 -180 -910 -110 {lab=TRIM1}
N -910 -110 -910 -40 {lab=TRIM1}
N -910 -180 -870 -180 {lab=TRIM1}
N -910 -40 -870 -40 {lab=TRIM1}
N -530 -260 -530 -210 {lab=VSTORE}
N -530 -210 -530 -180 {lab=VSTORE}
N -530 -150 -530 -110 {lab=trim0_inverted}
N -530 -110 -530 -70 {lab=trim0_inverted}
N -530 -40 -530 -10 {lab=VSS}
N -530 -10 -530 900 {lab=VSS}
N -610 -180 -610 -110 {lab=TRIM0}
N -610 -110 -610 -40 {lab=TRIM0}
N -610 -180 -570 -180 {lab=TRIM0}
N -610 -40 -570 -40 {lab=TRIM0}
N 1820 -900 1820 -830 {lab=VSTORE}
N 1820 -800 1920 -800 {lab=VSS}
N 1820 -770 1820 -740 {lab=trimtop}
N 1820 -740 1820 -720 {lab=trimtop}
N 980 -620 960 -620 {lab=TRIM3}
N 960 -620 960 -670 {lab=TRIM3}
N 1020 -620 1080 -620 {lab=VSTORE}
N 1080 -620 1080 -570 {lab=VSTORE}
N 1020 -720 1020 -650 {lab=trimtop}
N 1020 -720 1820 -720 {lab=trimtop}
N 1820 -720 2620 -720 {lab=trimtop}
N 1020 -590 1020 -550 {lab=tree0}
N 1020 -550 1020 -520 {lab=tree0}
N 2580 -620 2560 -620 {lab=trim3_inverted}
N 2560 -620 2560 -670 {lab=trim3_inverted}
N 2620 -620 2680 -620 {lab=VSTORE}
N 2680 -620 2680 -570 {lab=VSTORE}
N 2620 -720 2620 -650 {lab=trimtop}
N 2620 -590 2620 -550 {lab=tree1}
N 2620 -550 2620 -520 {lab=tree1}
N 580 -420 560 -420 {lab=TRIM2}
N 560 -420 560 -470 {lab=TRIM2}
N 620 -420 680 -420 {lab=VSTORE}
N 680 -420 680 -370 {lab=VSTORE}
N 620 -520 620 -450 {lab=tree0}
N 620 -520 1020 -520 {lab=tree0}
N 1020 -520 1420 -520 {lab=tree0}
N 620 -390 620 -350 {lab=tree00}
N 620 -350 620 -320 {lab=tree00}
N 1380 -420 1360 -420 {lab=trim2_inverted}
N 1360 -420 1360 -470 {lab=trim2_inverted}
N 1420 -420 1480 -420 {lab=VSTORE}
N 1480 -420 1480 -370 {lab=VSTORE}
N 1420 -520 1420 -450 {lab=tree0}
N 1420 -390 1420 -350 {lab=tree01}
N 1420 -350 1420 -320 {lab=tree01}
N 2180 -420 2160 -420 {lab=TRIM2}
N 2160 -420 2160 -470 {lab=TRIM2}
N 2220 -420 2280 -420 {lab=VSTORE}
N 2280 -420 2280 -370 {lab=VSTORE}
N 2220 -520 2220 -450 {lab=tree1}
N 2220 -520 2620 -520 {lab=tree1}
N 2620 -520 3020 -520 {lab=tree1}
N 2220 -390 2220 -350 {lab=tree10}
N 2220 -350 2220 -320 {lab=tree10}
N 2980 -420 2960 -420 {lab=trim2_inverted}
N 2960 -420 2960 -470 {lab=trim2_inverted}
N 3020 -420 3080 -420 {lab=VSTORE}
N 3080 -420 3080 -370 {lab=VSTORE}
N 3020 -520 3020 -450 {lab=tree1}
N 3020 -390 3020 -350 {lab=tree11}
N 3020 -350 3020 -320 {lab=tree11}
N 380 -220 360 -220 {lab=TRIM1}
N 360 -220 360 -270 {lab=TRIM1}
N 420 -220 480 -220 {lab=VSTORE}
N 480 -220 480 -170 {lab=VSTORE}
N 420 -320 420 -250 {lab=tree00}
N 420 -320 620 -320 {lab=tree00}
N 620 -320 820 -320 {lab=tree00}
N 420 -190 420 -150 {lab=tree000}
N 420 -150 420 -120 {lab=tree000}
N 780 -220 760 -220 {lab=trim1_inverted}
N 760 -220 760 -270 {lab=trim1_inverted}
N 820 -220 880 -220 {lab=VSTORE}
N 880 -220 880 -170 {lab=VSTORE}
N 820 -320 820 -250 {lab=tree00}
N 820 -190 820 -150 {lab=tree001}
N 820 -150 820 -120 {lab=tree001}
N 1180 -220 1160 -220 {lab=TRIM1}
N 1160 -220 1160 -270 {lab=TRIM1}
N 1220 -220 1280 -220 {lab=VSTORE}
N 1280 -220 1280 -170 {lab=VSTORE}
N 1220 -320 1220 -250 {lab=tree01}
N 1220 -320 1420 -320 {lab=tree01}
N 1420 -320 1620 -320 {lab=tree01}
N 1220 -190 1220 -150 {lab=tree010}
N 1220 -150 1220 -120 {lab=tree010}
N 1580 -220 1560 -220 {lab=trim1_inverted}
N 1560 -220 1560 -270 {lab=trim1_inverted}
N 1620 -220 1680 -220 {lab=VSTORE}
N 1680 -220 1680 -170 {lab=VSTORE}
N 1620 -320 1620 -250 {lab=tree01}
N 1620 -190 1620 -150 {lab=tree011}
N 1620 -150 1620 -120 {lab=tree011}
N 1980 -220 1960 -220 {lab=TRIM1}
N 1960 -220 1960 -270 {lab=TRIM1}
N 2020 -220 2080 -220 {lab=VSTORE}
N 2080 -220 2080 -170 {lab=VSTORE}
N 2020 -320 2020 -250 {lab=tree10}
N 2020 -320 2220 -320 {lab=tree10}
N 2220 -320 2420 -320 {lab=tree10}
N 2020 -190 2020 -150 {lab=tree100}
N 2020 -150 2020 -120 {lab=tree100}
N 2380 -220 2360 -220 {lab=trim1_inverted}
N 2360 -220 2360 -270 {lab=trim1_inverted}
N 2420 -220 2480 -220 {lab=VSTORE}
N 2480 -220 2480 -170 {lab=VSTORE}
N 2420 -320 2420 -250 {lab=tree10}
N 2420 -190 2420 -150 {lab=tree101}
N 2420 -150 2420 -120 {lab=tree101}
N 2780 -220 2760 -220 {lab=TRIM1}
N 2760 -220 2760 -270 {lab=TRIM1}
N 2820 -220 2880 -220 {lab=VSTORE}
N 2880 -220 2880 -170 {lab=VSTORE}
N 2820 -320 2820 -250 {lab=tree11}
N 2820 -320 3020 -320 {lab=tree11}
N 3020 -320 3220 -320 {lab=tree11}
N 2820 -190 2820 -150 {lab=tree110}
N 2820 -150 2820 -120 {lab=tree110}
N 3180 -220 3160 -220 {lab=trim1_inverted}
N 3160 -220 3160 -270 {lab=trim1_inverted}
N 3220 -220 3280 -220 {lab=VSTORE}
N 3280 -220 3280 -170 {lab=VSTORE}
N 3220 -320 3220 -250 {lab=tree11}
N 3220 -190 3220 -150 {lab=tree111}
N 3220 -150 3220 -120 {lab=tree111}
N 280 -20 260 -20 {lab=TRIM0}
N 260 -20 260 -70 {lab=TRIM0}
N 320 -20 380 -20 {lab=VSTORE}
N 380 -20 380 30 {lab=VSTORE}
N 320 -120 320 -50 {lab=tree000}
N 320 -120 420 -120 {lab=tree000}
N 420 -120 520 -120 {lab=tree000}
N 320 10 320 80 {lab=tree0000}
N 320 80 320 150 {lab=tree0000}
N 480 -20 460 -20 {lab=trim0_inverted}
N 460 -20 460 -70 {lab=trim0_inverted}
N 520 -20 580 -20 {lab=VSTORE}
N 580 -20 580 30 {lab=VSTORE}
N 520 -120 520 -50 {lab=tree000}
N 520 10 520 80 {lab=tree0001}
N 520 80 520 150 {lab=tree0001}
N 680 -20 660 -20 {lab=TRIM0}
N 660 -20 660 -70 {lab=TRIM0}
N 720 -20 780 -20 {lab=VSTORE}
N 780 -20 780 30 {lab=VSTORE}
N 720 -120 720 -50 {lab=tree001}
N 720 -120 820 -120 {lab=tree001}
N 820 -120 920 -120 {lab=tree001}
N 720 10 720 80 {lab=tree0010}
N 720 80 720 150 {lab=tree0010}
N 880 -20 860 -20 {lab=trim0_inverted}
N 860 -20 860 -70 {lab=trim0_inverted}
N 920 -20 980 -20 {lab=VSTORE}
N 980 -20 980 30 {lab=VSTORE}
N 920 -120 920 -50 {lab=tree001}
N 920 10 920 80 {lab=tree0011}
N 920 80 920 150 {lab=tree0011}
N 1080 -20 1060 -20 {lab=TRIM0}
N 1060 -20 1060 -70 {lab=TRIM0}
N 1120 -20 1180 -20 {lab=VSTORE}
N 1180 -20 1180 30 {lab=VSTORE}
N 1120 -120 1120 -50 {lab=tree010}
N 1120 -120 1220 -120 {lab=tree010}
N 1220 -120 1320 -120 {lab=tree010}
N 1120 10 1120 80 {lab=tree0100}
N 1120 80 1120 150 {lab=tree0100}
N 1280 -20 1260 -20 {lab=trim0_inverted}
N 1260 -20 1260 -70 {lab=trim0_inverted}
N 1320 -20 1380 -20 {lab=VSTORE}
N 1380 -20 1380 30 {lab=VSTORE}
N 1320 -120 1320 -50 {lab=tree010}
N 1320 10 1320 80 {lab=tree0101}
N 1320 80 1320 150 {lab=tree0101}
N 1480 -20 1460 -20 {lab=TRIM0}
N 1460 -20 1460 -70 {lab=TRIM0}
N 1520 -20 1580 -20 {lab=VSTORE}
N 1580 -20 1580 30 {lab=VSTORE}
N 1520 -120 1520 -50 {lab=tree011}
N 1520 -120 1620 -120 {lab=tree011}
N 1620 -120 1720 -120 {lab=tree011}
N 1520 10 1520 80 {lab=tree0110}
N 1520 80 1520 150 {lab=tree0110}
N 1680 -20 1660 -20 {lab=trim0_inverted}
N 1660 -20 1660 -70 {lab=trim0_inverted}
N 1720 -20 1780 -20 {lab=VSTORE}
N 1780 -20 1780 30 {lab=VSTORE}
N 1720 -120 1720 -50 {lab=tree011}
N 1720 10 1720 80 {lab=tree0111}
N 1720 80 1720 150 {lab=tree0111}
N 1880 -20 1860 -20 {lab=TRIM0}
N 1860 -20 1860 -70 {lab=TRIM0}
N 1920 -20 1980 -20 {lab=VSTORE}
N 1980 -20 1980 30 {lab=VSTORE}
N 1920 -120 1920 -50 {lab=tree100}
N 1920 -120 2020 -120 {lab=tree100}
N 2020 -120 2120 -120 {lab=tree100}
N 1920 10 1920 80 {lab=tree1000}
N 1920 80 1920 150 {lab=tree1000}
N 2080 -20 2060 -20 {lab=trim0_inverted}
N 2060 -20 2060 -70 {lab=trim0_inverted}
N 2120 -20 2180 -20 {lab=VSTORE}
N 2180 -20 2180 30 {lab=VSTORE}
N 2120 -120 2120 -50 {lab=tree100}
N 2120 10 2120 80 {lab=tree1001}
N 2120 80 2120 150 {lab=tree1001}
N 2280 -20 2260 -20 {lab=TRIM0}
N 2260 -20 2260 -70 {lab=TRIM0}
N 2320 -20 2380 -20 {lab=VSTORE}
N 2380 -20 2380 30 {lab=VSTORE}
N 2320 -120 2320 -50 {lab=tree101}
N 2320 -120 2420 -120 {lab=tree101}
N 2420 -120 2520 -120 {lab=tree101}
N 2320 10 2320 80 {lab=tree1010}
N 2320 80 2320 150 {lab=tree1010}
N 2480 -20 2460 -20 {lab=trim0_inverted}
N 2460 -20 2460 -70 {lab=trim0_inverted}
N 2520 -20 2580 -20 {lab=VSTORE}
N 2580 -20 2580 30 {lab=VSTORE}
N 2520 -120 2520 -50 {lab=tree101}
N 2520 10 2520 80 {lab=tree1011}
N 2520 80 2520 150 {lab=tree1011}
N 2680 -20 2660 -20 {lab=TRIM0}
N 2660 -20 2660 -70 {lab=TRIM0}
N 2720 -20 2780 -20 {lab=VSTORE}
N 2780 -20 2780 30 {lab=VSTORE}
N 2720 -120 2720 -50 {lab=tree110}
N 2720 -120 2820 -120 {lab=tree110}
N 2820 -120 2920 -120 {lab=tree110}
N 2720 10 2720 80 {lab=tree1100}
N 2720 80 2720 150 {lab=tree1100}
N 2880 -20 2860 -20 {lab=trim0_inverted}
N 2860 -20 2860 -70 {lab=trim0_inverted}
N 2920 -20 2980 -20 {lab=VSTORE}
N 2980 -20 2980 30 {lab=VSTORE}
N 2920 -120 2920 -50 {lab=tree110}
N 2920 10 2920 80 {lab=tree1101}
N 2920 80 2920 150 {lab=tree1101}
N 3080 -20 3060 -20 {lab=TRIM0}
N 3060 -20 3060 -70 {lab=TRIM0}
N 3120 -20 3180 -20 {lab=VSTORE}
N 3180 -20 3180 30 {lab=VSTORE}
N 3120 -120 3120 -50 {lab=tree111}
N 3120 -120 3220 -120 {lab=tree111}
N 3220 -120 3320 -120 {lab=tree111}
N 3120 10 3120 80 {lab=tree1110}
N 3120 80 3120 150 {lab=tree1110}
N 3280 -20 3260 -20 {lab=trim0_inverted}
N 3260 -20 3260 -70 {lab=trim0_inverted}
N 3320 -20 3380 -20 {lab=VSTORE}
N 3380 -20 3380 30 {lab=VSTORE}
N 3320 -120 3320 -50 {lab=tree111}
N 3320 10 3320 80 {lab=tree1111}
N 3320 80 3320 150 {lab=tree1111}
N 280 180 260 180 {lab=anchor}
N 260 180 260 130 {lab=anchor}
N 320 180 380 180 {lab=VSS}
N 380 180 380 230 {lab=VSS}
N 320 210 320 260 {lab=VREF}
N 480 180 460 180 {lab=anchor}
N 460 180 460 130 {lab=anchor}
N 520 180 580 180 {lab=VSS}
N 580 180 580 230 {lab=VSS}
N 520 210 520 260 {lab=VREF}
N 680 180 660 180 {lab=anchor}
N 660 180 660 130 {lab=anchor}
N 720 180 780 180 {lab=VSS}
N 780 180 780 230 {lab=VSS}
N 720 210 720 260 {lab=VREF}
N 880 180 860 180 {lab=anchor}
N 860 180 860 130 {lab=anchor}
N 920 180 980 180 {lab=VSS}
N 980 180 980 230 {lab=VSS}
N 920 210 920 260 {lab=VREF}
N 1080 180 1060 180 {lab=anchor}
N 1060 180 1060 130 {lab=anchor}
N 1120 180 1180 180 {lab=VSS}
N 1180 180 1180 230 {lab=VSS}
N 1120 210 1120 260 {lab=VREF}
N 1280 180 1260 180 {lab=anchor}
N 1260 180 1260 130 {lab=anchor}
N 1320 180 1380 180 {lab=VSS}
N 1380 180 1380 230 {lab=VSS}
N 1320 210 1320 260 {lab=VREF}
N 1480 180 1460 180 {lab=anchor}
N 1460 180 1460 130 {lab=anchor}
N 1520 180 1580 180 {lab=VSS}
N 1580 180 1580 230 {lab=VSS}
N 1520 210 1520 260 {lab=VREF}
N 1680 180 1660 180 {lab=anchor}
N 1660 180 1660 130 {lab=anchor}
N 1720 180 1780 180 {lab=VSS}
N 1780 180 1780 230 {lab=VSS}
N 1720 210 1720 260 {lab=VREF}
N 1880 180 1860 180 {lab=anchor}
N 1860 180 1860 130 {lab=anchor}
N 1920 180 1980 180 {lab=VSS}
N 1980 180 1980 230 {lab=VSS}
N 1920 210 1920 260 {lab=VREF}
N 2080 180 2060 180 {lab=anchor}
N 2060 180 2060 130 {lab=anchor}
N 2120 180 2180 180 {lab=VSS}
N 2180 180 2180 230 {lab=VSS}
N 2120 210 2120 260 {lab=VREF}
N 2280 180 2260 180 {lab=anchor}
N 2260 180 2260 130 {lab=anchor}
N 2320 180 2380 180 {lab=VSS}
N 2380 180 2380 230 {lab=VSS}
N 2320 210 2320 260 {lab=VREF}
N 2480 180 2460 180 {lab=anchor}
N 2460 180 2460 130 {lab=anchor}
N 2520 180 2580 180 {lab=VSS}
N 2580 180 2580 230 {lab=VSS}
N 2520 210 2520 260 {lab=VREF}
N 2680 180 2660 180 {lab=anchor}
N 2660 180 2660 130 {lab=anchor}
N 2720 180 2780 180 {lab=VSS}
N 2780 180 2780 230 {lab=VSS}
N 2720 210 2720 260 {lab=VREF}
N 2880 180 2860 180 {lab=anchor}
N 2860 180 2860 130 {lab=anchor}
N 2920 180 2980 180 {lab=VSS}
N 2980 180 2980 230 {lab=VSS}
N 2920 210 2920 260 {lab=VREF}
N 3080 180 3060 180 {lab=anchor}
N 3060 180 3060 130 {lab=anchor}
N 3120 180 3180 180 {lab=VSS}
N 3180 180 3180 230 {lab=VSS}
N 3120 210 3120 260 {lab=VREF}
N 3280 180 3260 180 {lab=anchor}
N 3260 180 3260 130 {lab=anchor}
N 3320 180 3380 180 {lab=VSS}
N 3380 180 3380 230 {lab=VSS}
N 3320 210 3320 260 {lab=VREF}
N 140 260 320 260 {lab=VREF}
N 320 260 520 260 {lab=VREF}
N 520 260 720 260 {lab=VREF}
N 720 260 920 260 {lab=VREF}
N 920 260 1120 260 {lab=VREF}
N 1120 260 1320 260 {lab=VREF}
N 1320 260 1520 260 {lab=VREF}
N 1520 260 1720 260 {lab=VREF}
N 1720 260 1920 260 {lab=VREF}
N 1920 260 2120 260 {lab=VREF}
N 2120 260 2320 260 {lab=VREF}
N 2320 260 2520 260 {lab=VREF}
N 2520 260 2720 260 {lab=VREF}
N 2720 260 2920 260 {lab=VREF}
N 2920 260 3120 260 {lab=VREF}
N 3120 260 3320 260 {lab=VREF}
N 3320 260 3560 260 {lab=VREF}
N 140 260 140 330 {lab=VREF}
N 140 360 140 390 {lab=VSS}
N 140 390 140 900 {lab=VSS}
N 460 450 460 480 {lab=VSS}
N 670 450 670 480 {lab=VSS}
N 880 450 880 480 {lab=VSS}
N 1090 450 1090 480 {lab=VSS}
N 1300 450 1300 480 {lab=VSS}
N 1510 450 1510 480 {lab=VSS}
N 1720 450 1720 480 {lab=VSS}
N 1930 450 1930 480 {lab=VSS}
N 2140 450 2140 480 {lab=VSS}
N 2350 450 2350 480 {lab=VSS}
N 2560 450 2560 480 {lab=VSS}
N 460 590 460 620 {lab=VSS}
N 670 590 670 620 {lab=VSS}
N 880 590 880 620 {lab=VSS}
N 1090 590 1090 620 {lab=VSS}
N 1300 590 1300 620 {lab=VSS}
N 1510 590 1510 620 {lab=VSS}
N 1720 590 1720 620 {lab=VSS}
N 1930 590 1930 620 {lab=VSS}
N 2140 590 2140 620 {lab=VSS}
N 2350 590 2350 620 {lab=VSS}
N 2560 590 2560 620 {lab=VSS}
N 460 730 460 760 {lab=VSS}
N 670 730 670 760 {lab=VSS}
N 880 730 880 760 {lab=VSS}
N 1090 730 1090 760 {lab=VSS}
N 1300 730 1300 760 {lab=VSS}
N 1510 730 1510 760 {lab=VSS}
N 1720 730 1720 760 {lab=VSS}
N 1930 730 1930 760 {lab=VSS}
N 2140 730 2140 760 {lab=VSS}
N 2350 730 2350 760 {lab=VSS}
N 2560 730 2560 760 {lab=VSS}
N 460 870 460 900 {lab=VSS}
N 670 870 670 900 {lab=VSS}
N 880 870 880 900 {lab=VSS}
N 1090 870 1090 900 {lab=VSS}
N 1300 870 1300 900 {lab=VSS}
N 1510 870 1510 900 {lab=VSS}
N 1720 870 1720 900 {lab=VSS}
N 1930 870 1930 900 {lab=VSS}
N 2140 870 2140 900 {lab=VSS}
N 2350 870 2350 900 {lab=VSS}
N 2560 870 2560 900 {lab=VSS}
N 460 480 670 480 {lab=VSS}
N 670 480 880 480 {lab=VSS}
N 880 480 1090 480 {lab=VSS}
N 1090 480 1300 480 {lab=VSS}
N 1300 480 1510 480 {lab=VSS}
N 1510 480 1720 480 {lab=VSS}
N 1720 480 1930 480 {lab=VSS}
N 1930 480 2140 480 {lab=VSS}
N 2140 480 2350 480 {lab=VSS}
N 2350 480 2560 480 {lab=VSS}
N 2560 480 2640 480 {lab=VSS}
N 460 620 670 620 {lab=VSS}
N 670 620 880 620 {lab=VSS}
N 880 620 1090 620 {lab=VSS}
N 1090 620 1300 620 {lab=VSS}
N 1300 620 1510 620 {lab=VSS}
N 1510 620 1720 620 {lab=VSS}
N 1720 620 1930 620 {lab=VSS}
N 1930 620 2140 620 {lab=VSS}
N 2140 620 2350 620 {lab=VSS}
N 2350 620 2560 620 {lab=VSS}
N 2560 620 2640 620 {lab=VSS}
N 460 760 670 760 {lab=VSS}
N 670 760 880 760 {lab=VSS}
N 880 760 1090 760 {lab=VSS}
N 1090 760 1300 760 {lab=VSS}
N 1300 760 1510 760 {lab=VSS}
N 1510 760 1720 760 {lab=VSS}
N 1720 760 1930 760 {lab=VSS}
N 1930 760 2140 760 {lab=VSS}
N 2140 760 2350 760 {lab=VSS}
N 2350 760 2560 760 {lab=VSS}
N 2560 760 2640 760 {lab=VSS}
N 2640 480 2640 620 {lab=VSS}
N 2640 620 2640 760 {lab=VSS}
N 2640 760 2640 900 {lab=VSS}

C {iopin.sym} -1700 -900 0 1 {name=p1 lab=VSTORE}
C {iopin.sym} -1700 900 0 1 {name=p2 lab=VSS}
C {ipin.sym} -1700 -860 0 0 {name=p3 lab=PBIAS}
C {ipin.sym} -1700 -780 0 0 {name=p4 lab=NBIAS}
C {ipin.sym} -1700 -40 0 0 {name=p5 lab=TRIM3}
C {ipin.sym} -1700 0 0 0 {name=p6 lab=TRIM2}
C {ipin.sym} -1700 40 0 0 {name=p7 lab=TRIM1}
C {ipin.sym} -1700 80 0 0 {name=p8 lab=TRIM0}
C {opin.sym} 3560 260 0 0 {name=p9 lab=VREF}
C {opin.sym} 100 -630 0 0 {name=p10 lab=VREF0}
C {ipin.sym} -1700 -700 0 0 {name=p11 lab=ARM}
C {lab_wire.sym} -1180 -760 0 0 {name=l1 lab=panchor1}
C {lab_wire.sym} -1180 -680 0 0 {name=l2 lab=panchor2}
C {lab_wire.sym} -1180 -600 0 0 {name=l3 lab=panchor3}
C {lab_wire.sym} -1000 -490 0 0 {name=l4 lab=anchor}
C {lab_wire.sym} -880 -740 0 0 {name=l5 lab=boost}
C {lab_pin.sym} -920 -700 0 0 {name=l6 lab=ARM}
C {lab_pin.sym} -280 -800 0 1 {name=l7 lab=VSS}
C {lab_wire.sym} -380 -740 0 0 {name=l8 lab=fixedtop}
C {lab_pin.sym} -280 -700 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} -1180 -360 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} -1700 -260 0 0 {name=l11 lab=VSTORE}
C {lab_pin.sym} -1510 -110 0 0 {name=l12 lab=TRIM3}
C {lab_pin.sym} -1430 -110 0 1 {name=l13 lab=trim3_inverted}
C {lab_pin.sym} -1210 -110 0 0 {name=l14 lab=TRIM2}
C {lab_pin.sym} -1130 -110 0 1 {name=l15 lab=trim2_inverted}
C {lab_pin.sym} -910 -110 0 0 {name=l16 lab=TRIM1}
C {lab_pin.sym} -830 -110 0 1 {name=l17 lab=trim1_inverted}
C {lab_pin.sym} -610 -110 0 0 {name=l18 lab=TRIM0}
C {lab_pin.sym} -530 -110 0 1 {name=l19 lab=trim0_inverted}
C {lab_pin.sym} 1780 -800 0 0 {name=l20 lab=anchor}
C {lab_pin.sym} 1920 -800 0 1 {name=l21 lab=VSS}
C {lab_wire.sym} 1820 -740 0 0 {name=l22 lab=trimtop}
C {lab_pin.sym} 960 -670 0 0 {name=l23 lab=TRIM3}
C {lab_pin.sym} 1080 -570 0 1 {name=l24 lab=VSTORE}
C {lab_wire.sym} 1020 -550 0 0 {name=l25 lab=tree0}
C {lab_pin.sym} 2560 -670 0 0 {name=l26 lab=trim3_inverted}
C {lab_pin.sym} 2680 -570 0 1 {name=l27 lab=VSTORE}
C {lab_wire.sym} 2620 -550 0 0 {name=l28 lab=tree1}
C {lab_pin.sym} 560 -470 0 0 {name=l29 lab=TRIM2}
C {lab_pin.sym} 680 -370 0 1 {name=l30 lab=VSTORE}
C {lab_wire.sym} 620 -350 0 0 {name=l31 lab=tree00}
C {lab_pin.sym} 1360 -470 0 0 {name=l32 lab=trim2_inverted}
C {lab_pin.sym} 1480 -370 0 1 {name=l33 lab=VSTORE}
C {lab_wire.sym} 1420 -350 0 0 {name=l34 lab=tree01}
C {lab_pin.sym} 2160 -470 0 0 {name=l35 lab=TRIM2}
C {lab_pin.sym} 2280 -370 0 1 {name=l36 lab=VSTORE}
C {lab_wire.sym} 2220 -350 0 0 {name=l37 lab=tree10}
C {lab_pin.sym} 2960 -470 0 0 {name=l38 lab=trim2_inverted}
C {lab_pin.sym} 3080 -370 0 1 {name=l39 lab=VSTORE}
C {lab_wire.sym} 3020 -350 0 0 {name=l40 lab=tree11}
C {lab_pin.sym} 360 -270 0 0 {name=l41 lab=TRIM1}
C {lab_pin.sym} 480 -170 0 1 {name=l42 lab=VSTORE}
C {lab_wire.sym} 420 -150 0 0 {name=l43 lab=tree000}
C {lab_pin.sym} 760 -270 0 0 {name=l44 lab=trim1_inverted}
C {lab_pin.sym} 880 -170 0 1 {name=l45 lab=VSTORE}
C {lab_wire.sym} 820 -150 0 0 {name=l46 lab=tree001}
C {lab_pin.sym} 1160 -270 0 0 {name=l47 lab=TRIM1}
C {lab_pin.sym} 1280 -170 0 1 {name=l48 lab=VSTORE}
C {lab_wire.sym} 1220 -150 0 0 {name=l49 lab=tree010}
C {lab_pin.sym} 1560 -270 0 0 {name=l50 lab=trim1_inverted}
C {lab_pin.sym} 1680 -170 0 1 {name=l51 lab=VSTORE}
C {lab_wire.sym} 1620 -150 0 0 {name=l52 lab=tree011}
C {lab_pin.sym} 1960 -270 0 0 {name=l53 lab=TRIM1}
C {lab_pin.sym} 2080 -170 0 1 {name=l54 lab=VSTORE}
C {lab_wire.sym} 2020 -150 0 0 {name=l55 lab=tree100}
C {lab_pin.sym} 2360 -270 0 0 {name=l56 lab=trim1_inverted}
C {lab_pin.sym} 2480 -170 0 1 {name=l57 lab=VSTORE}
C {lab_wire.sym} 2420 -150 0 0 {name=l58 lab=tree101}
C {lab_pin.sym} 2760 -270 0 0 {name=l59 lab=TRIM1}
C {lab_pin.sym} 2880 -170 0 1 {name=l60 lab=VSTORE}
C {lab_wire.sym} 2820 -150 0 0 {name=l61 lab=tree110}
C {lab_pin.sym} 3160 -270 0 0 {name=l62 lab=trim1_inverted}
C {lab_pin.sym} 3280 -170 0 1 {name=l63 lab=VSTORE}
C {lab_wire.sym} 3220 -150 0 0 {name=l64 lab=tree111}
C {lab_pin.sym} 260 -70 0 0 {name=l65 lab=TRIM0}
C {lab_pin.sym} 380 30 0 1 {name=l66 lab=VSTORE}
C {lab_wire.sym} 320 80 0 0 {name=l67 lab=tree0000}
C {lab_pin.sym} 460 -70 0 0 {name=l68 lab=trim0_inverted}
C {lab_pin.sym} 580 30 0 1 {name=l69 lab=VSTORE}
C {lab_wire.sym} 520 80 0 0 {name=l70 lab=tree0001}
C {lab_pin.sym} 660 -70 0 0 {name=l71 lab=TRIM0}
C {lab_pin.sym} 780 30 0 1 {name=l72 lab=VSTORE}
C {lab_wire.sym} 720 80 0 0 {name=l73 lab=tree0010}
C {lab_pin.sym} 860 -70 0 0 {name=l74 lab=trim0_inverted}
C {lab_pin.sym} 980 30 0 1 {name=l75 lab=VSTORE}
C {lab_wire.sym} 920 80 0 0 {name=l76 lab=tree0011}
C {lab_pin.sym} 1060 -70 0 0 {name=l77 lab=TRIM0}
C {lab_pin.sym} 1180 30 0 1 {name=l78 lab=VSTORE}
C {lab_wire.sym} 1120 80 0 0 {name=l79 lab=tree0100}
C {lab_pin.sym} 1260 -70 0 0 {name=l80 lab=trim0_inverted}
C {lab_pin.sym} 1380 30 0 1 {name=l81 lab=VSTORE}
C {lab_wire.sym} 1320 80 0 0 {name=l82 lab=tree0101}
C {lab_pin.sym} 1460 -70 0 0 {name=l83 lab=TRIM0}
C {lab_pin.sym} 1580 30 0 1 {name=l84 lab=VSTORE}
C {lab_wire.sym} 1520 80 0 0 {name=l85 lab=tree0110}
C {lab_pin.sym} 1660 -70 0 0 {name=l86 lab=trim0_inverted}
C {lab_pin.sym} 1780 30 0 1 {name=l87 lab=VSTORE}
C {lab_wire.sym} 1720 80 0 0 {name=l88 lab=tree0111}
C {lab_pin.sym} 1860 -70 0 0 {name=l89 lab=TRIM0}
C {lab_pin.sym} 1980 30 0 1 {name=l90 lab=VSTORE}
C {lab_wire.sym} 1920 80 0 0 {name=l91 lab=tree1000}
C {lab_pin.sym} 2060 -70 0 0 {name=l92 lab=trim0_inverted}
C {lab_pin.sym} 2180 30 0 1 {name=l93 lab=VSTORE}
C {lab_wire.sym} 2120 80 0 0 {name=l94 lab=tree1001}
C {lab_pin.sym} 2260 -70 0 0 {name=l95 lab=TRIM0}
C {lab_pin.sym} 2380 30 0 1 {name=l96 lab=VSTORE}
C {lab_wire.sym} 2320 80 0 0 {name=l97 lab=tree1010}
C {lab_pin.sym} 2460 -70 0 0 {name=l98 lab=trim0_inverted}
C {lab_pin.sym} 2580 30 0 1 {name=l99 lab=VSTORE}
C {lab_wire.sym} 2520 80 0 0 {name=l100 lab=tree1011}
C {lab_pin.sym} 2660 -70 0 0 {name=l101 lab=TRIM0}
C {lab_pin.sym} 2780 30 0 1 {name=l102 lab=VSTORE}
C {lab_wire.sym} 2720 80 0 0 {name=l103 lab=tree1100}
C {lab_pin.sym} 2860 -70 0 0 {name=l104 lab=trim0_inverted}
C {lab_pin.sym} 2980 30 0 1 {name=l105 lab=VSTORE}
C {lab_wire.sym} 2920 80 0 0 {name=l106 lab=tree1101}
C {lab_pin.sym} 3060 -70 0 0 {name=l107 lab=TRIM0}
C {lab_pin.sym} 3180 30 0 1 {name=l108 lab=VSTORE}
C {lab_wire.sym} 3120 80 0 0 {name=l109 lab=tree1110}
C {lab_pin.sym} 3260 -70 0 0 {name=l110 lab=trim0_inverted}
C {lab_pin.sym} 3380 30 0 1 {name=l111 lab=VSTORE}
C {lab_wire.sym} 3320 80 0 0 {name=l112 lab=tree1111}
C {lab_pin.sym} 260 130 0 0 {name=l113 lab=anchor}
C {lab_pin.sym} 380 230 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 460 130 0 0 {name=l115 lab=anchor}
C {lab_pin.sym} 580 230 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} 660 130 0 0 {name=l117 lab=anchor}
C {lab_pin.sym} 780 230 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 860 130 0 0 {name=l119 lab=anchor}
C {lab_pin.sym} 980 230 0 1 {name=l120 lab=VSS}
C {lab_pin.sym} 1060 130 0 0 {name=l121 lab=anchor}
C {lab_pin.sym} 1180 230 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 1260 130 0 0 {name=l123 lab=anchor}
C {lab_pin.sym} 1380 230 0 1 {name=l124 lab=VSS}
C {lab_pin.sym} 1460 130 0 0 {name=l125 lab=anchor}
C {lab_pin.sym} 1580 230 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 1660 130 0 0 {name=l127 lab=anchor}
C {lab_pin.sym} 1780 230 0 1 {name=l128 lab=VSS}
C {lab_pin.sym} 1860 130 0 0 {name=l129 lab=anchor}
C {lab_pin.sym} 1980 230 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 2060 130 0 0 {name=l131 lab=anchor}
C {lab_pin.sym} 2180 230 0 1 {name=l132 lab=VSS}
C {lab_pin.sym} 2260 130 0 0 {name=l133 lab=anchor}
C {lab_pin.sym} 2380 230 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 2460 130 0 0 {name=l135 lab=anchor}
C {lab_pin.sym} 2580 230 0 1 {name=l136 lab=VSS}
C {lab_pin.sym} 2660 130 0 0 {name=l137 lab=anchor}
C {lab_pin.sym} 2780 230 0 1 {name=l138 lab=VSS}
C {lab_pin.sym} 2860 130 0 0 {name=l139 lab=anchor}
C {lab_pin.sym} 2980 230 0 1 {name=l140 lab=VSS}
C {lab_pin.sym} 3060 130 0 0 {name=l141 lab=anchor}
C {lab_pin.sym} 3180 230 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 3260 130 0 0 {name=l143 lab=anchor}
C {lab_pin.sym} 3380 230 0 1 {name=l144 lab=VSS}
C {lab_pin.sym} 100 360 0 0 {name=l145 lab=anchor}
C {lab_pin.sym} 460 390 0 0 {name=l146 lab=trim0_inverted}
C {lab_pin.sym} 670 390 0 0 {name=l147 lab=trim1_inverted}
C {lab_pin.sym} 880 390 0 0 {name=l148 lab=trim2_inverted}
C {lab_pin.sym} 1090 390 0 0 {name=l149 lab=trim3_inverted}
C {lab_pin.sym} 1300 390 0 0 {name=l150 lab=VREF}
C {lab_pin.sym} 1510 390 0 0 {name=l151 lab=VREF0}
C {lab_pin.sym} 1720 390 0 0 {name=l152 lab=anchor}
C {lab_pin.sym} 1930 390 0 0 {name=l153 lab=trimtop}
C {lab_pin.sym} 2140 390 0 0 {name=l154 lab=fixedtop}
C {lab_pin.sym} 2350 390 0 0 {name=l155 lab=boost}
C {lab_pin.sym} 2560 390 0 0 {name=l156 lab=panchor1}
C {lab_pin.sym} 460 530 0 0 {name=l157 lab=panchor2}
C {lab_pin.sym} 670 530 0 0 {name=l158 lab=panchor3}
C {lab_pin.sym} 880 530 0 0 {name=l159 lab=tree0}
C {lab_pin.sym} 1090 530 0 0 {name=l160 lab=tree1}
C {lab_pin.sym} 1300 530 0 0 {name=l161 lab=tree00}
C {lab_pin.sym} 1510 530 0 0 {name=l162 lab=tree01}
C {lab_pin.sym} 1720 530 0 0 {name=l163 lab=tree10}
C {lab_pin.sym} 1930 530 0 0 {name=l164 lab=tree11}
C {lab_pin.sym} 2140 530 0 0 {name=l165 lab=tree000}
C {lab_pin.sym} 2350 530 0 0 {name=l166 lab=tree001}
C {lab_pin.sym} 2560 530 0 0 {name=l167 lab=tree010}
C {lab_pin.sym} 460 670 0 0 {name=l168 lab=tree011}
C {lab_pin.sym} 670 670 0 0 {name=l169 lab=tree100}
C {lab_pin.sym} 880 670 0 0 {name=l170 lab=tree101}
C {lab_pin.sym} 1090 670 0 0 {name=l171 lab=tree110}
C {lab_pin.sym} 1300 670 0 0 {name=l172 lab=tree111}
C {lab_pin.sym} 1510 670 0 0 {name=l173 lab=tree0000}
C {lab_pin.sym} 1720 670 0 0 {name=l174 lab=tree0001}
C {lab_pin.sym} 1930 670 0 0 {name=l175 lab=tree0010}
C {lab_pin.sym} 2140 670 0 0 {name=l176 lab=tree0011}
C {lab_pin.sym} 2350 670 0 0 {name=l177 lab=tree0100}
C {lab_pin.sym} 2560 670 0 0 {name=l178 lab=tree0101}
C {lab_pin.sym} 460 810 0 0 {name=l179 lab=tree0110}
C {lab_pin.sym} 670 810 0 0 {name=l180 lab=tree0111}
C {lab_pin.sym} 880 810 0 0 {name=l181 lab=tree1000}
C {lab_pin.sym} 1090 810 0 0 {name=l182 lab=tree1001}
C {lab_pin.sym} 1300 810 0 0 {name=l183 lab=tree1010}
C {lab_pin.sym} 1510 810 0 0 {name=l184 lab=tree1011}
C {lab_pin.sym} 1720 810 0 0 {name=l185 lab=tree1100}
C {lab_pin.sym} 1930 810 0 0 {name=l186 lab=tree1101}
C {lab_pin.sym} 2140 810 0 0 {name=l187 lab=tree1110}
C {lab_pin.sym} 2350 810 0 0 {name=l188 lab=tree1111}
C {lab_pin.sym} 2560 810 0 0 {name=l189 lab=boost}

C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -800 0 0 {name=M1 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M1 to M4, four 1/10 um
units in series: a quarter
unit into the HV diode} -1680 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -720 0 0 {name=M2 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -640 0 0 {name=M3 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -560 0 0 {name=M4 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -1160 -420 0 1 {name=M5 l=40u w=0.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {HV threshold,
narrow for density} -1400 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -560 0 0 {name=M6 l=40u w=0.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {as M5: sink for the
VREF0 follower} -340 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 360 0 0 {name=M7 l=40u w=0.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {as M5: sink for
the trimmed follower} -80 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -700 0 0 {name=M8 l=2u w=6.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {LV follower,
its size sets
zero drift} -200 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -800 0 0 {name=M9 l=2u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode: a negative Vgs
keeps the follower saturated} -200 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -800 0 0 {name=M10 l=2u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode for the trim tree, as M9} 1940 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -550 -180 0 0 {name=M11 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M17} -435 -195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -550 -40 0 0 {name=M12 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {as M18} -435 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -850 -180 0 0 {name=M13 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M17} -735 -195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -850 -40 0 0 {name=M14 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {as M18} -735 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1150 -180 0 0 {name=M15 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M17} -1035 -195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1150 -40 0 0 {name=M16 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {as M18} -1035 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1450 -180 0 0 {name=M17 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {static input,
no through-current} -1340 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1450 -40 0 0 {name=M18 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {thick oxide,
low leakage} -1340 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -620 0 0 {name=M19 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M19 to M48, 1/1 um switches: no DC flows through an open one} 200 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -620 0 0 {name=M20 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -420 0 0 {name=M21 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -420 0 0 {name=M22 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -420 0 0 {name=M23 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -420 0 0 {name=M24 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -220 0 0 {name=M25 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -220 0 0 {name=M26 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -220 0 0 {name=M27 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -220 0 0 {name=M28 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -220 0 0 {name=M29 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -220 0 0 {name=M30 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -220 0 0 {name=M31 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -220 0 0 {name=M32 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -20 0 0 {name=M33 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -20 0 0 {name=M34 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -20 0 0 {name=M35 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -20 0 0 {name=M36 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -20 0 0 {name=M37 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -20 0 0 {name=M38 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -20 0 0 {name=M39 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -20 0 0 {name=M40 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -20 0 0 {name=M41 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -20 0 0 {name=M42 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -20 0 0 {name=M43 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -20 0 0 {name=M44 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -20 0 0 {name=M45 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -20 0 0 {name=M46 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -20 0 0 {name=M47 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -20 0 0 {name=M48 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 180 0 0 {name=M49 l=2u w=1.332u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {code 0} 330 268 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 180 0 0 {name=M50 l=2u w=1.614u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {code 1} 530 268 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 180 0 0 {name=M51 l=2u w=1.956u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {code 2} 730 268 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 180 0 0 {name=M52 l=2u w=2.371u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {code 3} 930 268 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 180 0 0 {name=M53 l=2u w=2.873u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {code 4} 1130 268 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 180 0 0 {name=M54 l=2u w=3.482u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {code 5} 1330 268 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 180 0 0 {name=M55 l=2u w=4.221u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {code 6} 1530 268 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 180 0 0 {name=M56 l=2u w=5.116u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {code 7} 1730 268 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 180 0 0 {name=M57 l=2u w=6.200u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {code 8} 1930 268 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 180 0 0 {name=M58 l=2u w=7.514u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {code 9} 2130 268 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 180 0 0 {name=M59 l=2u w=9.107u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {code 10} 2330 268 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 180 0 0 {name=M60 l=2u w=11.038u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {code 11} 2530 268 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 180 0 0 {name=M61 l=2u w=13.378u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {code 12} 2730 268 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 180 0 0 {name=M62 l=2u w=16.215u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {code 13} 2930 268 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 180 0 0 {name=M63 l=2u w=19.652u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {code 14} 3130 268 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 180 0 0 {name=M64 l=2u w=23.818u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {code 15} 3330 268 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -800 0 0 {name=M65 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one unit, four times
the anchor current} -790 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -700 0 0 {name=M66 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {open once armed} -790 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 460 420 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
T {wire} 470 455 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 670 420 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
T {wire} 680 455 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 880 420 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
T {wire} 890 455 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1090 420 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
T {wire} 1100 455 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 420 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
T {line to the
comparator} 1310 455 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1510 420 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
T {line to
the clamp} 1520 455 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1720 420 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
T {wire} 1730 455 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1930 420 0 0 {name=C8 model=cparasitic C=3f spiceprefix=X}
T {wire} 1940 455 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2140 420 0 0 {name=C9 model=cparasitic C=1f spiceprefix=X}
T {wire} 2150 455 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2350 420 0 0 {name=C10 model=cparasitic C=1f spiceprefix=X}
T {wire} 2360 455 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2560 420 0 0 {name=C11 model=cparasitic C=5f spiceprefix=X}
T {local wire} 2570 455 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 460 560 0 0 {name=C12 model=cparasitic C=5f spiceprefix=X}
T {local wire} 470 595 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 670 560 0 0 {name=C13 model=cparasitic C=5f spiceprefix=X}
T {local wire} 680 595 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 880 560 0 0 {name=C14 model=cparasitic C=5f spiceprefix=X}
T {local wire} 890 595 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1090 560 0 0 {name=C15 model=cparasitic C=5f spiceprefix=X}
T {local wire} 1100 595 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 560 0 0 {name=C16 model=cparasitic C=5f spiceprefix=X}
T {local wire} 1310 595 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1510 560 0 0 {name=C17 model=cparasitic C=5f spiceprefix=X}
T {local wire} 1520 595 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1720 560 0 0 {name=C18 model=cparasitic C=5f spiceprefix=X}
T {local wire} 1730 595 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1930 560 0 0 {name=C19 model=cparasitic C=5f spiceprefix=X}
T {local wire} 1940 595 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2140 560 0 0 {name=C20 model=cparasitic C=5f spiceprefix=X}
T {local wire} 2150 595 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2350 560 0 0 {name=C21 model=cparasitic C=5f spiceprefix=X}
T {local wire} 2360 595 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2560 560 0 0 {name=C22 model=cparasitic C=5f spiceprefix=X}
T {local wire} 2570 595 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 460 700 0 0 {name=C23 model=cparasitic C=5f spiceprefix=X}
T {local wire} 470 735 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 670 700 0 0 {name=C24 model=cparasitic C=5f spiceprefix=X}
T {local wire} 680 735 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 880 700 0 0 {name=C25 model=cparasitic C=5f spiceprefix=X}
T {local wire} 890 735 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1090 700 0 0 {name=C26 model=cparasitic C=5f spiceprefix=X}
T {local wire} 1100 735 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 700 0 0 {name=C27 model=cparasitic C=5f spiceprefix=X}
T {local wire} 1310 735 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1510 700 0 0 {name=C28 model=cparasitic C=5f spiceprefix=X}
T {local wire} 1520 735 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1720 700 0 0 {name=C29 model=cparasitic C=5f spiceprefix=X}
T {local wire} 1730 735 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1930 700 0 0 {name=C30 model=cparasitic C=5f spiceprefix=X}
T {local wire} 1940 735 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2140 700 0 0 {name=C31 model=cparasitic C=5f spiceprefix=X}
T {local wire} 2150 735 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2350 700 0 0 {name=C32 model=cparasitic C=5f spiceprefix=X}
T {local wire} 2360 735 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2560 700 0 0 {name=C33 model=cparasitic C=5f spiceprefix=X}
T {local wire} 2570 735 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 460 840 0 0 {name=C34 model=cparasitic C=5f spiceprefix=X}
T {local wire} 470 875 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 670 840 0 0 {name=C35 model=cparasitic C=5f spiceprefix=X}
T {local wire} 680 875 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 880 840 0 0 {name=C36 model=cparasitic C=5f spiceprefix=X}
T {local wire} 890 875 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1090 840 0 0 {name=C37 model=cparasitic C=5f spiceprefix=X}
T {local wire} 1100 875 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 840 0 0 {name=C38 model=cparasitic C=5f spiceprefix=X}
T {local wire} 1310 875 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1510 840 0 0 {name=C39 model=cparasitic C=5f spiceprefix=X}
T {local wire} 1520 875 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1720 840 0 0 {name=C40 model=cparasitic C=5f spiceprefix=X}
T {local wire} 1730 875 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1930 840 0 0 {name=C41 model=cparasitic C=5f spiceprefix=X}
T {local wire} 1940 875 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2140 840 0 0 {name=C42 model=cparasitic C=5f spiceprefix=X}
T {local wire} 2150 875 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2350 840 0 0 {name=C43 model=cparasitic C=5f spiceprefix=X}
T {local wire} 2360 875 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2560 840 0 0 {name=C44 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
T {about 25 fF: the boost
edge over microseconds} 2570 875 0 0 0.2 0.2 {}
