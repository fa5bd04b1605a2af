v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {minimum, static bit} -555 -70 0 0 0.15 0.15 {}
T {minimum, static bit} -555 50 0 0 0.15 0.15 {}
T {minimum, static bit} -315 -70 0 0 0.15 0.15 {}
T {minimum, static bit} -315 50 0 0 0.15 0.15 {}
T {minimum, static bit} -75 -70 0 0 0.15 0.15 {}
T {minimum, static bit} -75 50 0 0 0.15 0.15 {}
T {NAND3 of band 0, minimum, static bits} 45 290 0 0 0.15 0.15 {}
T {NAND3 of band 0, minimum, static bits} 125 290 0 0 0.15 0.15 {}
T {NAND3 of band 0, minimum, static bits} 205 290 0 0 0.15 0.15 {}
T {NAND3 stack, minimum} 45 410 0 0 0.15 0.15 {}
T {NAND3 stack, minimum} 45 490 0 0 0.15 0.15 {}
T {NAND3 stack, minimum} 45 570 0 0 0.15 0.15 {}
T {NAND3 of band 1, minimum, static bits} 285 290 0 0 0.15 0.15 {}
T {NAND3 of band 1, minimum, static bits} 365 290 0 0 0.15 0.15 {}
T {NAND3 of band 1, minimum, static bits} 445 290 0 0 0.15 0.15 {}
T {NAND3 stack, minimum} 285 410 0 0 0.15 0.15 {}
T {NAND3 stack, minimum} 285 490 0 0 0.15 0.15 {}
T {NAND3 stack, minimum} 285 570 0 0 0.15 0.15 {}
T {NAND3 of band 2, minimum, static bits} 525 290 0 0 0.15 0.15 {}
T {NAND3 of band 2, minimum, static bits} 605 290 0 0 0.15 0.15 {}
T {NAND3 of band 2, minimum, static bits} 685 290 0 0 0.15 0.15 {}
T {NAND3 stack, minimum} 525 410 0 0 0.15 0.15 {}
T {NAND3 stack, minimum} 525 490 0 0 0.15 0.15 {}
T {NAND3 stack, minimum} 525 570 0 0 0.15 0.15 {}
T {NAND3 of band 3, minimum, static bits} 765 290 0 0 0.15 0.15 {}
T {NAND3 of band 3, minimum, static bits} 845 290 0 0 0.15 0.15 {}
T {NAND3 of band 3, minimum, static bits} 925 290 0 0 0.15 0.15 {}
T {NAND3 stack, minimum} 765 410 0 0 0.15 0.15 {}
T {NAND3 stack, minimum} 765 490 0 0 0.15 0.15 {}
T {NAND3 stack, minimum} 765 570 0 0 0.15 0.15 {}
T {NAND3 of band 4, minimum, static bits} 1005 290 0 0 0.15 0.15 {}
T {NAND3 of band 4, minimum, static bits} 1085 290 0 0 0.15 0.15 {}
T {NAND3 of band 4, minimum, static bits} 1165 290 0 0 0.15 0.15 {}
T {NAND3 stack, minimum} 1005 410 0 0 0.15 0.15 {}
T {NAND3 stack, minimum} 1005 490 0 0 0.15 0.15 {}
T {NAND3 stack, minimum} 1005 570 0 0 0.15 0.15 {}
T {NAND3 of band 5, minimum, static bits} 1245 290 0 0 0.15 0.15 {}
T {NAND3 of band 5, minimum, static bits} 1325 290 0 0 0.15 0.15 {}
T {NAND3 of band 5, minimum, static bits} 1405 290 0 0 0.15 0.15 {}
T {NAND3 stack, minimum} 1245 410 0 0 0.15 0.15 {}
T {NAND3 stack, minimum} 1245 490 0 0 0.15 0.15 {}
T {NAND3 stack, minimum} 1245 570 0 0 0.15 0.15 {}
T {NAND3 of band 6, minimum, static bits} 1485 290 0 0 0.15 0.15 {}
T {NAND3 of band 6, minimum, static bits} 1565 290 0 0 0.15 0.15 {}
T {NAND3 of band 6, minimum, static bits} 1645 290 0 0 0.15 0.15 {}
T {NAND3 stack, minimum} 1485 410 0 0 0.15 0.15 {}
T {NAND3 stack, minimum} 1485 490 0 0 0.15 0.15 {}
T {NAND3 stack, minimum} 1485 570 0 0 0.15 0.15 {}
T {NAND3 of band 7, minimum, static bits} 1725 290 0 0 0.15 0.15 {}
T {NAND3 of band 7, minimum, static bits} 1805 290 0 0 0.15 0.15 {}
T {NAND3 of band 7, minimum, static bits} 1885 290 0 0 0.15 0.15 {}
T {NAND3 stack, minimum} 1725 410 0 0 0.15 0.15 {}
T {NAND3 stack, minimum} 1725 490 0 0 0.15 0.15 {}
T {NAND3 stack, minimum} 1725 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -60 0 0 {name=MPI0
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -580 -90 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -580 -30 0 1 {name=l2 lab=BANDB0}
C {lab_pin.sym} -620 -60 0 0 {name=l3 lab=BAND0}
C {lab_pin.sym} -580 -60 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 60 0 0 {name=MNI0
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -580 30 0 1 {name=l5 lab=BANDB0}
C {lab_pin.sym} -580 90 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -620 60 0 0 {name=l7 lab=BAND0}
C {lab_pin.sym} -580 60 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -360 -60 0 0 {name=MPI1
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -340 -90 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -340 -30 0 1 {name=l10 lab=BANDB1}
C {lab_pin.sym} -380 -60 0 0 {name=l11 lab=BAND1}
C {lab_pin.sym} -340 -60 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -360 60 0 0 {name=MNI1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -340 30 0 1 {name=l13 lab=BANDB1}
C {lab_pin.sym} -340 90 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} -380 60 0 0 {name=l15 lab=BAND1}
C {lab_pin.sym} -340 60 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -120 -60 0 0 {name=MPI2
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -100 -90 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -100 -30 0 1 {name=l18 lab=BANDB2}
C {lab_pin.sym} -140 -60 0 0 {name=l19 lab=BAND2}
C {lab_pin.sym} -100 -60 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -120 60 0 0 {name=MNI2
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -100 30 0 1 {name=l21 lab=BANDB2}
C {lab_pin.sym} -100 90 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} -140 60 0 0 {name=l23 lab=BAND2}
C {lab_pin.sym} -100 60 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MP00
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 20 330 0 1 {name=l26 lab=SELB0}
C {lab_pin.sym} -20 300 0 0 {name=l27 lab=BANDB0}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 80 300 0 0 {name=MP01
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 100 270 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 100 330 0 1 {name=l30 lab=SELB0}
C {lab_pin.sym} 60 300 0 0 {name=l31 lab=BANDB1}
C {lab_pin.sym} 100 300 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 160 300 0 0 {name=MP02
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 180 270 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 180 330 0 1 {name=l34 lab=SELB0}
C {lab_pin.sym} 140 300 0 0 {name=l35 lab=BANDB2}
C {lab_pin.sym} 180 300 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=MN00
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 390 0 1 {name=l37 lab=SELB0}
C {lab_pin.sym} 20 450 0 1 {name=l38 lab=N0A}
C {lab_pin.sym} -20 420 0 0 {name=l39 lab=BANDB0}
C {lab_pin.sym} 20 420 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MN01
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 470 0 1 {name=l41 lab=N0A}
C {lab_pin.sym} 20 530 0 1 {name=l42 lab=N0B}
C {lab_pin.sym} -20 500 0 0 {name=l43 lab=BANDB1}
C {lab_pin.sym} 20 500 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 580 0 0 {name=MN02
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 550 0 1 {name=l45 lab=N0B}
C {lab_pin.sym} 20 610 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} -20 580 0 0 {name=l47 lab=BANDB2}
C {lab_pin.sym} 20 580 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 240 300 0 0 {name=MP10
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 260 270 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 260 330 0 1 {name=l50 lab=SELB1}
C {lab_pin.sym} 220 300 0 0 {name=l51 lab=BAND0}
C {lab_pin.sym} 260 300 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 320 300 0 0 {name=MP11
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 340 270 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 340 330 0 1 {name=l54 lab=SELB1}
C {lab_pin.sym} 300 300 0 0 {name=l55 lab=BANDB1}
C {lab_pin.sym} 340 300 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MP12
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 270 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 420 330 0 1 {name=l58 lab=SELB1}
C {lab_pin.sym} 380 300 0 0 {name=l59 lab=BANDB2}
C {lab_pin.sym} 420 300 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 240 420 0 0 {name=MN10
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 260 390 0 1 {name=l61 lab=SELB1}
C {lab_pin.sym} 260 450 0 1 {name=l62 lab=N1A}
C {lab_pin.sym} 220 420 0 0 {name=l63 lab=BAND0}
C {lab_pin.sym} 260 420 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 500 0 0 {name=MN11
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 260 470 0 1 {name=l65 lab=N1A}
C {lab_pin.sym} 260 530 0 1 {name=l66 lab=N1B}
C {lab_pin.sym} 220 500 0 0 {name=l67 lab=BANDB1}
C {lab_pin.sym} 260 500 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 580 0 0 {name=MN12
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 260 550 0 1 {name=l69 lab=N1B}
C {lab_pin.sym} 260 610 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 220 580 0 0 {name=l71 lab=BANDB2}
C {lab_pin.sym} 260 580 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 300 0 0 {name=MP20
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 500 270 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 500 330 0 1 {name=l74 lab=SELB2}
C {lab_pin.sym} 460 300 0 0 {name=l75 lab=BANDB0}
C {lab_pin.sym} 500 300 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 560 300 0 0 {name=MP21
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 270 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 580 330 0 1 {name=l78 lab=SELB2}
C {lab_pin.sym} 540 300 0 0 {name=l79 lab=BAND1}
C {lab_pin.sym} 580 300 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 300 0 0 {name=MP22
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 660 270 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 660 330 0 1 {name=l82 lab=SELB2}
C {lab_pin.sym} 620 300 0 0 {name=l83 lab=BANDB2}
C {lab_pin.sym} 660 300 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 480 420 0 0 {name=MN20
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 500 390 0 1 {name=l85 lab=SELB2}
C {lab_pin.sym} 500 450 0 1 {name=l86 lab=N2A}
C {lab_pin.sym} 460 420 0 0 {name=l87 lab=BANDB0}
C {lab_pin.sym} 500 420 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 500 0 0 {name=MN21
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 500 470 0 1 {name=l89 lab=N2A}
C {lab_pin.sym} 500 530 0 1 {name=l90 lab=N2B}
C {lab_pin.sym} 460 500 0 0 {name=l91 lab=BAND1}
C {lab_pin.sym} 500 500 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 580 0 0 {name=MN22
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 500 550 0 1 {name=l93 lab=N2B}
C {lab_pin.sym} 500 610 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 460 580 0 0 {name=l95 lab=BANDB2}
C {lab_pin.sym} 500 580 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 300 0 0 {name=MP30
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 270 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 740 330 0 1 {name=l98 lab=SELB3}
C {lab_pin.sym} 700 300 0 0 {name=l99 lab=BAND0}
C {lab_pin.sym} 740 300 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MP31
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 270 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 820 330 0 1 {name=l102 lab=SELB3}
C {lab_pin.sym} 780 300 0 0 {name=l103 lab=BAND1}
C {lab_pin.sym} 820 300 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 880 300 0 0 {name=MP32
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 900 270 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 900 330 0 1 {name=l106 lab=SELB3}
C {lab_pin.sym} 860 300 0 0 {name=l107 lab=BANDB2}
C {lab_pin.sym} 900 300 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 420 0 0 {name=MN30
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 390 0 1 {name=l109 lab=SELB3}
C {lab_pin.sym} 740 450 0 1 {name=l110 lab=N3A}
C {lab_pin.sym} 700 420 0 0 {name=l111 lab=BAND0}
C {lab_pin.sym} 740 420 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 500 0 0 {name=MN31
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 470 0 1 {name=l113 lab=N3A}
C {lab_pin.sym} 740 530 0 1 {name=l114 lab=N3B}
C {lab_pin.sym} 700 500 0 0 {name=l115 lab=BAND1}
C {lab_pin.sym} 740 500 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 580 0 0 {name=MN32
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 550 0 1 {name=l117 lab=N3B}
C {lab_pin.sym} 740 610 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 700 580 0 0 {name=l119 lab=BANDB2}
C {lab_pin.sym} 740 580 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 960 300 0 0 {name=MP40
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 980 270 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 980 330 0 1 {name=l122 lab=SELB4}
C {lab_pin.sym} 940 300 0 0 {name=l123 lab=BANDB0}
C {lab_pin.sym} 980 300 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 300 0 0 {name=MP41
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 270 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 1060 330 0 1 {name=l126 lab=SELB4}
C {lab_pin.sym} 1020 300 0 0 {name=l127 lab=BANDB1}
C {lab_pin.sym} 1060 300 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1120 300 0 0 {name=MP42
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1140 270 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 1140 330 0 1 {name=l130 lab=SELB4}
C {lab_pin.sym} 1100 300 0 0 {name=l131 lab=BAND2}
C {lab_pin.sym} 1140 300 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 420 0 0 {name=MN40
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 980 390 0 1 {name=l133 lab=SELB4}
C {lab_pin.sym} 980 450 0 1 {name=l134 lab=N4A}
C {lab_pin.sym} 940 420 0 0 {name=l135 lab=BANDB0}
C {lab_pin.sym} 980 420 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 500 0 0 {name=MN41
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 980 470 0 1 {name=l137 lab=N4A}
C {lab_pin.sym} 980 530 0 1 {name=l138 lab=N4B}
C {lab_pin.sym} 940 500 0 0 {name=l139 lab=BANDB1}
C {lab_pin.sym} 980 500 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 580 0 0 {name=MN42
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 980 550 0 1 {name=l141 lab=N4B}
C {lab_pin.sym} 980 610 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 940 580 0 0 {name=l143 lab=BAND2}
C {lab_pin.sym} 980 580 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MP50
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 270 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 1220 330 0 1 {name=l146 lab=SELB5}
C {lab_pin.sym} 1180 300 0 0 {name=l147 lab=BAND0}
C {lab_pin.sym} 1220 300 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1280 300 0 0 {name=MP51
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1300 270 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} 1300 330 0 1 {name=l150 lab=SELB5}
C {lab_pin.sym} 1260 300 0 0 {name=l151 lab=BANDB1}
C {lab_pin.sym} 1300 300 0 1 {name=l152 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1360 300 0 0 {name=MP52
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1380 270 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 1380 330 0 1 {name=l154 lab=SELB5}
C {lab_pin.sym} 1340 300 0 0 {name=l155 lab=BAND2}
C {lab_pin.sym} 1380 300 0 1 {name=l156 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 420 0 0 {name=MN50
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 390 0 1 {name=l157 lab=SELB5}
C {lab_pin.sym} 1220 450 0 1 {name=l158 lab=N5A}
C {lab_pin.sym} 1180 420 0 0 {name=l159 lab=BAND0}
C {lab_pin.sym} 1220 420 0 1 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MN51
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 470 0 1 {name=l161 lab=N5A}
C {lab_pin.sym} 1220 530 0 1 {name=l162 lab=N5B}
C {lab_pin.sym} 1180 500 0 0 {name=l163 lab=BANDB1}
C {lab_pin.sym} 1220 500 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 580 0 0 {name=MN52
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 550 0 1 {name=l165 lab=N5B}
C {lab_pin.sym} 1220 610 0 1 {name=l166 lab=VSS}
C {lab_pin.sym} 1180 580 0 0 {name=l167 lab=BAND2}
C {lab_pin.sym} 1220 580 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1440 300 0 0 {name=MP60
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1460 270 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 1460 330 0 1 {name=l170 lab=SELB6}
C {lab_pin.sym} 1420 300 0 0 {name=l171 lab=BANDB0}
C {lab_pin.sym} 1460 300 0 1 {name=l172 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1520 300 0 0 {name=MP61
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1540 270 0 1 {name=l173 lab=VDD}
C {lab_pin.sym} 1540 330 0 1 {name=l174 lab=SELB6}
C {lab_pin.sym} 1500 300 0 0 {name=l175 lab=BAND1}
C {lab_pin.sym} 1540 300 0 1 {name=l176 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MP62
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 270 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} 1620 330 0 1 {name=l178 lab=SELB6}
C {lab_pin.sym} 1580 300 0 0 {name=l179 lab=BAND2}
C {lab_pin.sym} 1620 300 0 1 {name=l180 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1440 420 0 0 {name=MN60
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1460 390 0 1 {name=l181 lab=SELB6}
C {lab_pin.sym} 1460 450 0 1 {name=l182 lab=N6A}
C {lab_pin.sym} 1420 420 0 0 {name=l183 lab=BANDB0}
C {lab_pin.sym} 1460 420 0 1 {name=l184 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 500 0 0 {name=MN61
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1460 470 0 1 {name=l185 lab=N6A}
C {lab_pin.sym} 1460 530 0 1 {name=l186 lab=N6B}
C {lab_pin.sym} 1420 500 0 0 {name=l187 lab=BAND1}
C {lab_pin.sym} 1460 500 0 1 {name=l188 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 580 0 0 {name=MN62
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1460 550 0 1 {name=l189 lab=N6B}
C {lab_pin.sym} 1460 610 0 1 {name=l190 lab=VSS}
C {lab_pin.sym} 1420 580 0 0 {name=l191 lab=BAND2}
C {lab_pin.sym} 1460 580 0 1 {name=l192 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1680 300 0 0 {name=MP70
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 270 0 1 {name=l193 lab=VDD}
C {lab_pin.sym} 1700 330 0 1 {name=l194 lab=SELB7}
C {lab_pin.sym} 1660 300 0 0 {name=l195 lab=BAND0}
C {lab_pin.sym} 1700 300 0 1 {name=l196 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1760 300 0 0 {name=MP71
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1780 270 0 1 {name=l197 lab=VDD}
C {lab_pin.sym} 1780 330 0 1 {name=l198 lab=SELB7}
C {lab_pin.sym} 1740 300 0 0 {name=l199 lab=BAND1}
C {lab_pin.sym} 1780 300 0 1 {name=l200 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1840 300 0 0 {name=MP72
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1860 270 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 1860 330 0 1 {name=l202 lab=SELB7}
C {lab_pin.sym} 1820 300 0 0 {name=l203 lab=BAND2}
C {lab_pin.sym} 1860 300 0 1 {name=l204 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1680 420 0 0 {name=MN70
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 390 0 1 {name=l205 lab=SELB7}
C {lab_pin.sym} 1700 450 0 1 {name=l206 lab=N7A}
C {lab_pin.sym} 1660 420 0 0 {name=l207 lab=BAND0}
C {lab_pin.sym} 1700 420 0 1 {name=l208 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 500 0 0 {name=MN71
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 470 0 1 {name=l209 lab=N7A}
C {lab_pin.sym} 1700 530 0 1 {name=l210 lab=N7B}
C {lab_pin.sym} 1660 500 0 0 {name=l211 lab=BAND1}
C {lab_pin.sym} 1700 500 0 1 {name=l212 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 580 0 0 {name=MN72
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 550 0 1 {name=l213 lab=N7B}
C {lab_pin.sym} 1700 610 0 1 {name=l214 lab=VSS}
C {lab_pin.sym} 1660 580 0 0 {name=l215 lab=BAND2}
C {lab_pin.sym} 1700 580 0 1 {name=l216 lab=VSS}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=BAND2}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=BAND1}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=BAND0}
C {opin.sym} -340 -240 0 0 {name=p4 lab=SELB7}
C {opin.sym} -340 -220 0 0 {name=p5 lab=SELB6}
C {opin.sym} -340 -200 0 0 {name=p6 lab=SELB5}
C {opin.sym} -340 -180 0 0 {name=p7 lab=SELB4}
C {opin.sym} -340 -160 0 0 {name=p8 lab=SELB3}
C {opin.sym} -340 -140 0 0 {name=p9 lab=SELB2}
C {opin.sym} -340 -120 0 0 {name=p10 lab=SELB1}
C {opin.sym} -340 -100 0 0 {name=p11 lab=SELB0}
C {iopin.sym} -400 -80 0 0 {name=p12 lab=VDD}
C {iopin.sym} -400 -60 0 0 {name=p13 lab=VSS}
