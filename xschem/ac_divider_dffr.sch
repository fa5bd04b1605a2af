v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPA1
W=0.5
L=0.15
nf=1
mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
T {static, slow clock} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPA2
W=0.5
L=0.15
nf=1
mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
T {static, slow clock} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNA1
W=0.6
L=0.15
nf=1
mult=1
ad=0.174 as=0.174 pd=1.78 ps=1.78
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
T {stacked pull-down} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNA2
W=0.6
L=0.15
nf=1
mult=1
ad=0.174 as=0.174 pd=1.78 ps=1.78
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
T {stacked pull-down} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPB1
W=0.5
L=0.15
nf=1
mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
T {static, slow clock} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPB2
W=0.5
L=0.15
nf=1
mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
T {static, slow clock} 1040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MPB3
W=0.5
L=0.15
nf=1
mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
T {static, slow clock} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 260 0 0 {name=MNB1
W=0.75
L=0.15
nf=1
mult=1
ad=0.2175 as=0.2175 pd=2.08 ps=2.08
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
T {stacked pull-down} 240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=MNB2
W=0.75
L=0.15
nf=1
mult=1
ad=0.2175 as=0.2175 pd=2.08 ps=2.08
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
T {stacked pull-down} 440 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=MNB3
W=0.75
L=0.15
nf=1
mult=1
ad=0.2175 as=0.2175 pd=2.08 ps=2.08
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
T {stacked pull-down} 640 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 260 0 0 {name=MPC1
W=0.5
L=0.15
nf=1
mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
T {static, slow clock} 840 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 260 0 0 {name=MPC2
W=0.5
L=0.15
nf=1
mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
T {static, slow clock} 1040 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MPC3
W=0.5
L=0.15
nf=1
mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
T {static, slow clock} 40 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 520 0 0 {name=MNC1
W=0.75
L=0.15
nf=1
mult=1
ad=0.2175 as=0.2175 pd=2.08 ps=2.08
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
T {stacked pull-down} 240 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 520 0 0 {name=MNC2
W=0.75
L=0.15
nf=1
mult=1
ad=0.2175 as=0.2175 pd=2.08 ps=2.08
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
T {stacked pull-down} 440 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=MNC3
W=0.75
L=0.15
nf=1
mult=1
ad=0.2175 as=0.2175 pd=2.08 ps=2.08
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
T {stacked pull-down} 640 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 520 0 0 {name=MPD1
W=0.5
L=0.15
nf=1
mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
T {static, slow clock} 840 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 520 0 0 {name=MPD2
W=0.5
L=0.15
nf=1
mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
T {static, slow clock} 1040 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=MPD3
W=0.5
L=0.15
nf=1
mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
T {static, slow clock} 40 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 780 0 0 {name=MND1
W=0.75
L=0.15
nf=1
mult=1
ad=0.2175 as=0.2175 pd=2.08 ps=2.08
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
T {stacked pull-down} 240 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 780 0 0 {name=MND2
W=0.75
L=0.15
nf=1
mult=1
ad=0.2175 as=0.2175 pd=2.08 ps=2.08
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
T {stacked pull-down} 440 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 780 0 0 {name=MND3
W=0.75
L=0.15
nf=1
mult=1
ad=0.2175 as=0.2175 pd=2.08 ps=2.08
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
T {stacked pull-down} 640 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 780 0 0 {name=MPE1
W=0.8
L=0.15
nf=1
mult=1
ad=0.232 as=0.232 pd=2.18 ps=2.18
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
T {static, slow clock} 840 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 780 0 0 {name=MPE2
W=0.8
L=0.15
nf=1
mult=1
ad=0.232 as=0.232 pd=2.18 ps=2.18
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
T {static, slow clock} 1040 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MNE1
W=0.8
L=0.15
nf=1
mult=1
ad=0.232 as=0.232 pd=2.18 ps=2.18
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
T {stacked pull-down} 40 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1040 0 0 {name=MNE2
W=0.8
L=0.15
nf=1
mult=1
ad=0.232 as=0.232 pd=2.18 ps=2.18
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
T {stacked pull-down} 240 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1040 0 0 {name=MPF1
W=0.8
L=0.15
nf=1
mult=1
ad=0.232 as=0.232 pd=2.18 ps=2.18
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
T {static, slow clock} 440 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1040 0 0 {name=MPF2
W=0.8
L=0.15
nf=1
mult=1
ad=0.232 as=0.232 pd=2.18 ps=2.18
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
T {static, slow clock} 640 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1040 0 0 {name=MPF3
W=0.8
L=0.15
nf=1
mult=1
ad=0.232 as=0.232 pd=2.18 ps=2.18
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
T {static, slow clock} 840 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1040 0 0 {name=MNF1
W=1
L=0.15
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
T {stacked pull-down} 1040 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MNF2
W=1
L=0.15
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
T {stacked pull-down} 40 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1300 0 0 {name=MNF3
W=1
L=0.15
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
T {stacked pull-down} 240 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=N4}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=N1}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=N2}
C {lab_pin.sym} 220 0 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 220 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 220 30 0 1 {name=l8 lab=N1}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=N4}
C {lab_pin.sym} 420 0 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 420 -30 0 1 {name=l11 lab=N1}
C {lab_pin.sym} 420 30 0 1 {name=l12 lab=XA1}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=N2}
C {lab_pin.sym} 620 0 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 620 -30 0 1 {name=l15 lab=XA1}
C {lab_pin.sym} 620 30 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=N1}
C {lab_pin.sym} 820 0 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 820 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 820 30 0 1 {name=l20 lab=N2}
C {lab_pin.sym} 980 0 0 0 {name=l21 lab=RN}
C {lab_pin.sym} 1020 0 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 1020 -30 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 1020 30 0 1 {name=l24 lab=N2}
C {lab_pin.sym} -20 260 0 0 {name=l25 lab=CK}
C {lab_pin.sym} 20 260 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 20 290 0 1 {name=l28 lab=N2}
C {lab_pin.sym} 180 260 0 0 {name=l29 lab=N1}
C {lab_pin.sym} 220 260 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 220 230 0 1 {name=l31 lab=N2}
C {lab_pin.sym} 220 290 0 1 {name=l32 lab=XB1}
C {lab_pin.sym} 380 260 0 0 {name=l33 lab=RN}
C {lab_pin.sym} 420 260 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 420 230 0 1 {name=l35 lab=XB1}
C {lab_pin.sym} 420 290 0 1 {name=l36 lab=XB2}
C {lab_pin.sym} 580 260 0 0 {name=l37 lab=CK}
C {lab_pin.sym} 620 260 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 620 230 0 1 {name=l39 lab=XB2}
C {lab_pin.sym} 620 290 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 780 260 0 0 {name=l41 lab=N2}
C {lab_pin.sym} 820 260 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 820 230 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 820 290 0 1 {name=l44 lab=N3}
C {lab_pin.sym} 980 260 0 0 {name=l45 lab=CK}
C {lab_pin.sym} 1020 260 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 1020 230 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1020 290 0 1 {name=l48 lab=N3}
C {lab_pin.sym} -20 520 0 0 {name=l49 lab=N4}
C {lab_pin.sym} 20 520 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 20 490 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 20 550 0 1 {name=l52 lab=N3}
C {lab_pin.sym} 180 520 0 0 {name=l53 lab=N2}
C {lab_pin.sym} 220 520 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 220 490 0 1 {name=l55 lab=N3}
C {lab_pin.sym} 220 550 0 1 {name=l56 lab=XC1}
C {lab_pin.sym} 380 520 0 0 {name=l57 lab=CK}
C {lab_pin.sym} 420 520 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 420 490 0 1 {name=l59 lab=XC1}
C {lab_pin.sym} 420 550 0 1 {name=l60 lab=XC2}
C {lab_pin.sym} 580 520 0 0 {name=l61 lab=N4}
C {lab_pin.sym} 620 520 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 620 490 0 1 {name=l63 lab=XC2}
C {lab_pin.sym} 620 550 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 780 520 0 0 {name=l65 lab=N3}
C {lab_pin.sym} 820 520 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 820 490 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 820 550 0 1 {name=l68 lab=N4}
C {lab_pin.sym} 980 520 0 0 {name=l69 lab=RN}
C {lab_pin.sym} 1020 520 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 1020 490 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 1020 550 0 1 {name=l72 lab=N4}
C {lab_pin.sym} -20 780 0 0 {name=l73 lab=D}
C {lab_pin.sym} 20 780 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 20 750 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 20 810 0 1 {name=l76 lab=N4}
C {lab_pin.sym} 180 780 0 0 {name=l77 lab=N3}
C {lab_pin.sym} 220 780 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 220 750 0 1 {name=l79 lab=N4}
C {lab_pin.sym} 220 810 0 1 {name=l80 lab=XD1}
C {lab_pin.sym} 380 780 0 0 {name=l81 lab=RN}
C {lab_pin.sym} 420 780 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 420 750 0 1 {name=l83 lab=XD1}
C {lab_pin.sym} 420 810 0 1 {name=l84 lab=XD2}
C {lab_pin.sym} 580 780 0 0 {name=l85 lab=D}
C {lab_pin.sym} 620 780 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 620 750 0 1 {name=l87 lab=XD2}
C {lab_pin.sym} 620 810 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 780 780 0 0 {name=l89 lab=N2}
C {lab_pin.sym} 820 780 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 820 750 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 820 810 0 1 {name=l92 lab=Q}
C {lab_pin.sym} 980 780 0 0 {name=l93 lab=QN}
C {lab_pin.sym} 1020 780 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 1020 750 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 1020 810 0 1 {name=l96 lab=Q}
C {lab_pin.sym} -20 1040 0 0 {name=l97 lab=N2}
C {lab_pin.sym} 20 1040 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 20 1010 0 1 {name=l99 lab=Q}
C {lab_pin.sym} 20 1070 0 1 {name=l100 lab=XE1}
C {lab_pin.sym} 180 1040 0 0 {name=l101 lab=QN}
C {lab_pin.sym} 220 1040 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 220 1010 0 1 {name=l103 lab=XE1}
C {lab_pin.sym} 220 1070 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 380 1040 0 0 {name=l105 lab=Q}
C {lab_pin.sym} 420 1040 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 420 1010 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 420 1070 0 1 {name=l108 lab=QN}
C {lab_pin.sym} 580 1040 0 0 {name=l109 lab=N3}
C {lab_pin.sym} 620 1040 0 1 {name=l110 lab=VDD}
C {lab_pin.sym} 620 1010 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 620 1070 0 1 {name=l112 lab=QN}
C {lab_pin.sym} 780 1040 0 0 {name=l113 lab=RN}
C {lab_pin.sym} 820 1040 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 820 1010 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 820 1070 0 1 {name=l116 lab=QN}
C {lab_pin.sym} 980 1040 0 0 {name=l117 lab=Q}
C {lab_pin.sym} 1020 1040 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 1020 1010 0 1 {name=l119 lab=QN}
C {lab_pin.sym} 1020 1070 0 1 {name=l120 lab=XF1}
C {lab_pin.sym} -20 1300 0 0 {name=l121 lab=N3}
C {lab_pin.sym} 20 1300 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 20 1270 0 1 {name=l123 lab=XF1}
C {lab_pin.sym} 20 1330 0 1 {name=l124 lab=XF2}
C {lab_pin.sym} 180 1300 0 0 {name=l125 lab=RN}
C {lab_pin.sym} 220 1300 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 220 1270 0 1 {name=l127 lab=XF2}
C {lab_pin.sym} 220 1330 0 1 {name=l128 lab=VSS}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=D}
C {ipin.sym} -300 -180 0 0 {name=p2 lab=CK}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=RN}
C {opin.sym} -300 -140 0 0 {name=p4 lab=Q}
C {opin.sym} -300 -120 0 0 {name=p5 lab=QN}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 -80 0 0 {name=p7 lab=VSS}
