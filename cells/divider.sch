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
------------------------------------------------------------} -520 -700 0 0 0.3 0.3 {}
T {wells} -380 -600 0 0 0.25 0.25 {}
T {upper arm, wells on VSTORE} -60 -600 0 0 0.25 0.25 {}
T {step balance
top plate on HALF} 360 -600 0 0 0.25 0.25 {}
T {lower arm, wells on HALF} -300 210 0 0 0.25 0.25 {}
T {wire load} 360 230 0 0 0.25 0.25 {}
T {Two arms put half of storage across each diode, so
the diodes run near strong inversion. Their current
spreads about 3x over corners and temperature (four
diodes in subthreshold spread 66x), and at 1.1 V of
storage it stays about a hundred times the lower
well's junction current, the simulator's gmin on the
kit's four junction elements included. Each arm is
one 0.15/640 um diode drawn as eight 0.15/80 um
strips in series, side by side in one well.} 440 650 0 0 0.2 0.2 {}
N -520 -520 -300 -520 {lab=VSTORE}
N -300 -520 20 -520 {lab=VSTORE}
N 20 -520 60 -520 {lab=VSTORE}
N 60 -520 400 -520 {lab=VSTORE}
N -520 880 -300 880 {lab=VSS}
N -300 880 -60 880 {lab=VSS}
N -60 880 20 880 {lab=VSS}
N 20 880 200 880 {lab=VSS}
N 200 880 400 880 {lab=VSS}
N 20 -520 20 -490 {lab=VSTORE}
N 20 -430 20 -410 {}
N 20 -350 20 -330 {}
N 20 -270 20 -250 {}
N 20 -190 20 -170 {}
N 20 -110 20 -90 {}
N 20 -30 20 -10 {}
N 20 50 20 70 {}
N 20 130 20 170 {lab=HALF}
N 20 170 20 220 {lab=HALF}
N 20 280 20 300 {}
N 20 360 20 380 {}
N 20 440 20 460 {}
N 20 520 20 540 {}
N 20 600 20 620 {}
N 20 680 20 700 {}
N 20 760 20 780 {}
N 20 840 20 880 {lab=VSS}
N 60 -520 60 -460 {lab=VSTORE}
N 60 -460 60 -380 {lab=VSTORE}
N 60 -380 60 -300 {lab=VSTORE}
N 60 -300 60 -220 {lab=VSTORE}
N 60 -220 60 -140 {lab=VSTORE}
N 60 -140 60 -60 {lab=VSTORE}
N 60 -60 60 20 {lab=VSTORE}
N 60 20 60 100 {lab=VSTORE}
N 20 -460 60 -460 {lab=VSTORE}
N 20 -380 60 -380 {lab=VSTORE}
N 20 -300 60 -300 {lab=VSTORE}
N 20 -220 60 -220 {lab=VSTORE}
N 20 -140 60 -140 {lab=VSTORE}
N 20 -60 60 -60 {lab=VSTORE}
N 20 20 60 20 {lab=VSTORE}
N 20 100 60 100 {lab=VSTORE}
N 60 170 60 250 {lab=HALF}
N 60 250 60 330 {lab=HALF}
N 60 330 60 410 {lab=HALF}
N 60 410 60 490 {lab=HALF}
N 60 490 60 570 {lab=HALF}
N 60 570 60 650 {lab=HALF}
N 60 650 60 730 {lab=HALF}
N 60 730 60 810 {lab=HALF}
N 20 250 60 250 {lab=HALF}
N 20 330 60 330 {lab=HALF}
N 20 410 60 410 {lab=HALF}
N 20 490 60 490 {lab=HALF}
N 20 570 60 570 {lab=HALF}
N 20 650 60 650 {lab=HALF}
N 20 730 60 730 {lab=HALF}
N 20 810 60 810 {lab=HALF}
N -60 -460 -60 -380 {lab=HALF}
N -60 -380 -60 -300 {lab=HALF}
N -60 -300 -60 -220 {lab=HALF}
N -60 -220 -60 -140 {lab=HALF}
N -60 -140 -60 -60 {lab=HALF}
N -60 -60 -60 20 {lab=HALF}
N -60 20 -60 100 {lab=HALF}
N -60 100 -60 170 {lab=HALF}
N -60 170 20 170 {lab=HALF}
N -60 -460 -20 -460 {lab=HALF}
N -60 -380 -20 -380 {lab=HALF}
N -60 -300 -20 -300 {lab=HALF}
N -60 -220 -20 -220 {lab=HALF}
N -60 -140 -20 -140 {lab=HALF}
N -60 -60 -20 -60 {lab=HALF}
N -60 20 -20 20 {lab=HALF}
N -60 100 -20 100 {lab=HALF}
N -60 250 -60 330 {lab=VSS}
N -60 330 -60 410 {lab=VSS}
N -60 410 -60 490 {lab=VSS}
N -60 490 -60 570 {lab=VSS}
N -60 570 -60 650 {lab=VSS}
N -60 650 -60 730 {lab=VSS}
N -60 730 -60 810 {lab=VSS}
N -60 810 -60 880 {lab=VSS}
N -60 250 -20 250 {lab=VSS}
N -60 330 -20 330 {lab=VSS}
N -60 410 -20 410 {lab=VSS}
N -60 490 -20 490 {lab=VSS}
N -60 570 -20 570 {lab=VSS}
N -60 650 -20 650 {lab=VSS}
N -60 730 -20 730 {lab=VSS}
N -60 810 -20 810 {lab=VSS}
N 60 170 200 170 {lab=HALF}
N 20 170 60 170 {lab=HALF}
N 200 170 400 170 {lab=HALF}
N 400 170 720 170 {lab=HALF}
N 400 -520 400 -130 {lab=VSTORE}
N 400 -70 400 170 {lab=HALF}
N 400 170 400 495 {lab=HALF}
N 400 555 400 880 {lab=VSS}
C {iopin.sym} -520 -520 0 1 {name=p1 lab=VSTORE}
C {iopin.sym} -520 880 0 1 {name=p2 lab=VSS}
C {opin.sym} 720 170 0 0 {name=p3 lab=HALF}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -460 0 0 {name=M1 l=80u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -380 0 0 {name=M2 l=80u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M3 l=80u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -220 0 0 {name=M4 l=80u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=M5 l=80u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M6 l=80u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 20 0 0 {name=M7 l=80u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=M8 l=80u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one strip of the upper arm: the arm
of eight carries 0.99 nA at tt 27 C and
1.75 nA at ff 70 C with 1.2 V of storage} 100 -480 0 0 0.2 0.2 {}
T {as M1} 100 -390 0 0 0.2 0.2 {}
T {as M1} 100 -310 0 0 0.2 0.2 {}
T {as M1} 100 -230 0 0 0.2 0.2 {}
T {as M1} 100 -150 0 0 0.2 0.2 {}
T {as M1} 100 -70 0 0 0.2 0.2 {}
T {as M1} 100 10 0 0 0.2 0.2 {}
T {as M1} 100 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=M9 l=80u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 330 0 0 {name=M10 l=80u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 410 0 0 {name=M11 l=80u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 490 0 0 {name=M12 l=80u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 570 0 0 {name=M13 l=80u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 650 0 0 {name=M14 l=80u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 730 0 0 {name=M15 l=80u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 810 0 0 {name=M16 l=80u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copy of the upper arm's strip, so
HALF sits at VSTORE/2 by symmetry} 100 230 0 0 0.2 0.2 {}
T {as M9} 100 320 0 0 0.2 0.2 {}
T {as M9} 100 400 0 0 0.2 0.2 {}
T {as M9} 100 480 0 0 0.2 0.2 {}
T {as M9} 100 560 0 0 0.2 0.2 {}
T {as M9} 100 640 0 0 0.2 0.2 {}
T {as M9} 100 720 0 0 0.2 0.2 {}
T {as M9} 100 800 0 0 0.2 0.2 {}
T {upper well: eight strips at
1 um pitch, 82 x 9.2 um;
it loads VSTORE only. Its
junction to the substrate,
the kit's ddnwpsub at that
size, is placed in the top
level beside the divider} -500 -30 0 0 0.2 0.2 {}
T {lower well, as the upper; its junction
(top level) puts its current and
100 fF on HALF} 220 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -100 2 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
T {152 fF: balances the lower well, the comparator
input (49 fF), the clamp gate and
the HALF wires, for a 20.0 mV step
at HALF from 40 mV of storage} 440 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 525 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
T {HALF strap} 440 580 0 0 0.2 0.2 {}
