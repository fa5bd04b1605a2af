v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VCTRL device, 1 um long for flicker} 45 110 0 0 0.15 0.15 {}
T {degeneration, sets the VCTRL slope} 45 230 0 0 0.15 0.15 {}
T {fixed part of the branch current, so the stages are starved lightly} 225 110 0 0 0.15 0.15 {}
T {branch diode, 1 um long for flicker, at a current density that lets VA settle within 1 ns} 45 -130 0 0 0.15 0.15 {}
T {segment 0, the whole of band 0, always on, about 484 MHz at V_preset at the fast corner} 445 -210 0 0 0.15 0.15 {}
T {segment 1, added from band 1 up. Segments give equal steps of 1.177 at the fast corner, where the ring follows current most closely} 685 -210 0 0 0.15 0.15 {}
T {pass, a fifth of its segment} 685 -50 0 0 0.15 0.15 {}
T {holds an off segment's gate at VDD} 685 -130 0 0 0.15 0.15 {}
T {static bit} 685 50 0 0 0.15 0.15 {}
T {segment 2, added from band 2 up} 925 -210 0 0 0.15 0.15 {}
T {segment 3, added from band 3 up} 1165 -210 0 0 0.15 0.15 {}
T {segment 4, added from band 4 up} 1405 -210 0 0 0.15 0.15 {}
T {segment 5, added from band 5 up} 1645 -210 0 0 0.15 0.15 {}
T {segment 6, added from band 6 up} 1885 -210 0 0 0.15 0.15 {}
T {segment 7, added from band 7 up} 2125 -210 0 0 0.15 0.15 {}
T {VN diode, length of the stage sources} 45 270 0 0 0.15 0.15 {}
T {copies twice the VN diode current into the VP diode, so VP settles within 1.5 ns} 285 270 0 0 0.15 0.15 {}
T {VP diode, length of the stage sources, twice the stage source at its current density} 285 390 0 0 0.15 0.15 {}
T {wire of VA, 60 um at 0.15 fF/um} 585 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MC
W=17
L=1
nf=10
mult=1
ad=2.465 as=2.958 pd=19.9 ps=23.88
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 90 0 1 {name=l1 lab=VA}
C {lab_pin.sym} 20 150 0 1 {name=l2 lab=SC}
C {lab_pin.sym} -20 120 0 0 {name=l3 lab=VCTRL}
C {lab_pin.sym} 20 120 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 20 240 0 0 {name=RC1
W=0.69
L=9.03
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 20 210 0 1 {name=l5 lab=SC}
C {lab_pin.sym} 20 270 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 0 240 0 0 {name=l7 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 120 240 0 0 {name=RC2
W=0.69
L=9.03
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 120 210 0 1 {name=l8 lab=SC}
C {lab_pin.sym} 120 270 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 100 240 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 120 0 0 {name=RF1
W=0.69
L=50.3
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 90 0 1 {name=l11 lab=VA}
C {lab_pin.sym} 200 150 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 180 120 0 0 {name=l13 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 120 0 0 {name=RF2
W=0.69
L=50.3
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 90 0 1 {name=l14 lab=VA}
C {lab_pin.sym} 300 150 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 280 120 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -120 0 0 {name=MPA
W=21.25
L=1
nf=5
mult=1
ad=3.6975 as=3.6975 pd=27.24 ps=27.24
nrd=0 nrs=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -150 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 20 -90 0 1 {name=l18 lab=VA}
C {lab_pin.sym} -20 -120 0 0 {name=l19 lab=VA}
C {lab_pin.sym} 20 -120 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=MPL0
W=10.33
L=1
nf=2
mult=1
ad=1.4978 as=2.9957 pd=10.91 ps=21.82
nrd=0 nrs=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 -230 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 420 -170 0 1 {name=l22 lab=VN}
C {lab_pin.sym} 380 -200 0 0 {name=l23 lab=VA}
C {lab_pin.sym} 420 -200 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -200 0 0 {name=MPL1
W=2.06
L=1
nf=1
mult=1
ad=0.5974 as=0.5974 pd=4.7 ps=4.7
nrd=0 nrs=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 660 -230 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 660 -170 0 1 {name=l26 lab=VN}
C {lab_pin.sym} 620 -200 0 0 {name=l27 lab=G1}
C {lab_pin.sym} 660 -200 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -40 0 0 {name=MNP1
W=0.45
L=0.15
nf=1
mult=1
ad=0.1305 as=0.1305 pd=1.48 ps=1.48
nrd=0 nrs=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 660 -70 0 1 {name=l29 lab=VA}
C {lab_pin.sym} 660 -10 0 1 {name=l30 lab=G1}
C {lab_pin.sym} 620 -40 0 0 {name=l31 lab=SEL1}
C {lab_pin.sym} 660 -40 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 -120 0 0 {name=MPU1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 660 -150 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 660 -90 0 1 {name=l34 lab=G1}
C {lab_pin.sym} 620 -120 0 0 {name=l35 lab=SEL1}
C {lab_pin.sym} 660 -120 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 60 0 0 {name=MPI1
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 660 30 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 660 90 0 1 {name=l38 lab=SEL1}
C {lab_pin.sym} 620 60 0 0 {name=l39 lab=SELB1}
C {lab_pin.sym} 660 60 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 140 0 0 {name=MNI1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 660 110 0 1 {name=l41 lab=SEL1}
C {lab_pin.sym} 660 170 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 620 140 0 0 {name=l43 lab=SELB1}
C {lab_pin.sym} 660 140 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -200 0 0 {name=MPL2
W=2.59
L=1
nf=1
mult=1
ad=0.7511 as=0.7511 pd=5.76 ps=5.76
nrd=0 nrs=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 900 -230 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 900 -170 0 1 {name=l46 lab=VN}
C {lab_pin.sym} 860 -200 0 0 {name=l47 lab=G2}
C {lab_pin.sym} 900 -200 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 -40 0 0 {name=MNP2
W=0.57
L=0.15
nf=1
mult=1
ad=0.1653 as=0.1653 pd=1.72 ps=1.72
nrd=0 nrs=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 900 -70 0 1 {name=l49 lab=VA}
C {lab_pin.sym} 900 -10 0 1 {name=l50 lab=G2}
C {lab_pin.sym} 860 -40 0 0 {name=l51 lab=SEL2}
C {lab_pin.sym} 900 -40 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 880 -120 0 0 {name=MPU2
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 900 -150 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 900 -90 0 1 {name=l54 lab=G2}
C {lab_pin.sym} 860 -120 0 0 {name=l55 lab=SEL2}
C {lab_pin.sym} 900 -120 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 880 60 0 0 {name=MPI2
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 900 30 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 900 90 0 1 {name=l58 lab=SEL2}
C {lab_pin.sym} 860 60 0 0 {name=l59 lab=SELB2}
C {lab_pin.sym} 900 60 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 880 140 0 0 {name=MNI2
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 900 110 0 1 {name=l61 lab=SEL2}
C {lab_pin.sym} 900 170 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 860 140 0 0 {name=l63 lab=SELB2}
C {lab_pin.sym} 900 140 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -200 0 0 {name=MPL3
W=3.43
L=1
nf=1
mult=1
ad=0.9947 as=0.9947 pd=7.44 ps=7.44
nrd=0 nrs=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1140 -230 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1140 -170 0 1 {name=l66 lab=VN}
C {lab_pin.sym} 1100 -200 0 0 {name=l67 lab=G3}
C {lab_pin.sym} 1140 -200 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 -40 0 0 {name=MNP3
W=0.75
L=0.15
nf=1
mult=1
ad=0.2175 as=0.2175 pd=2.08 ps=2.08
nrd=0 nrs=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1140 -70 0 1 {name=l69 lab=VA}
C {lab_pin.sym} 1140 -10 0 1 {name=l70 lab=G3}
C {lab_pin.sym} 1100 -40 0 0 {name=l71 lab=SEL3}
C {lab_pin.sym} 1140 -40 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -120 0 0 {name=MPU3
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1140 -150 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1140 -90 0 1 {name=l74 lab=G3}
C {lab_pin.sym} 1100 -120 0 0 {name=l75 lab=SEL3}
C {lab_pin.sym} 1140 -120 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1120 60 0 0 {name=MPI3
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1140 30 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 1140 90 0 1 {name=l78 lab=SEL3}
C {lab_pin.sym} 1100 60 0 0 {name=l79 lab=SELB3}
C {lab_pin.sym} 1140 60 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 140 0 0 {name=MNI3
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1140 110 0 1 {name=l81 lab=SEL3}
C {lab_pin.sym} 1140 170 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 1100 140 0 0 {name=l83 lab=SELB3}
C {lab_pin.sym} 1140 140 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 -200 0 0 {name=MPL4
W=4.64
L=1
nf=1
mult=1
ad=1.3456 as=1.3456 pd=9.86 ps=9.86
nrd=0 nrs=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1380 -230 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1380 -170 0 1 {name=l86 lab=VN}
C {lab_pin.sym} 1340 -200 0 0 {name=l87 lab=G4}
C {lab_pin.sym} 1380 -200 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 -40 0 0 {name=MNP4
W=1.02
L=0.15
nf=1
mult=1
ad=0.2958 as=0.2958 pd=2.62 ps=2.62
nrd=0 nrs=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1380 -70 0 1 {name=l89 lab=VA}
C {lab_pin.sym} 1380 -10 0 1 {name=l90 lab=G4}
C {lab_pin.sym} 1340 -40 0 0 {name=l91 lab=SEL4}
C {lab_pin.sym} 1380 -40 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -120 0 0 {name=MPU4
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1380 -150 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 1380 -90 0 1 {name=l94 lab=G4}
C {lab_pin.sym} 1340 -120 0 0 {name=l95 lab=SEL4}
C {lab_pin.sym} 1380 -120 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1360 60 0 0 {name=MPI4
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1380 30 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 1380 90 0 1 {name=l98 lab=SEL4}
C {lab_pin.sym} 1340 60 0 0 {name=l99 lab=SELB4}
C {lab_pin.sym} 1380 60 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1360 140 0 0 {name=MNI4
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1380 110 0 1 {name=l101 lab=SEL4}
C {lab_pin.sym} 1380 170 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 1340 140 0 0 {name=l103 lab=SELB4}
C {lab_pin.sym} 1380 140 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -200 0 0 {name=MPL5
W=6.14
L=1
nf=1
mult=1
ad=1.7806 as=1.7806 pd=12.86 ps=12.86
nrd=0 nrs=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1620 -230 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 1620 -170 0 1 {name=l106 lab=VN}
C {lab_pin.sym} 1580 -200 0 0 {name=l107 lab=G5}
C {lab_pin.sym} 1620 -200 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -40 0 0 {name=MNP5
W=1.35
L=0.15
nf=1
mult=1
ad=0.3915 as=0.3915 pd=3.28 ps=3.28
nrd=0 nrs=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1620 -70 0 1 {name=l109 lab=VA}
C {lab_pin.sym} 1620 -10 0 1 {name=l110 lab=G5}
C {lab_pin.sym} 1580 -40 0 0 {name=l111 lab=SEL5}
C {lab_pin.sym} 1620 -40 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -120 0 0 {name=MPU5
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 -150 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 1620 -90 0 1 {name=l114 lab=G5}
C {lab_pin.sym} 1580 -120 0 0 {name=l115 lab=SEL5}
C {lab_pin.sym} 1620 -120 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 60 0 0 {name=MPI5
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 30 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 1620 90 0 1 {name=l118 lab=SEL5}
C {lab_pin.sym} 1580 60 0 0 {name=l119 lab=SELB5}
C {lab_pin.sym} 1620 60 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 140 0 0 {name=MNI5
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 110 0 1 {name=l121 lab=SEL5}
C {lab_pin.sym} 1620 170 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 1580 140 0 0 {name=l123 lab=SELB5}
C {lab_pin.sym} 1620 140 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1840 -200 0 0 {name=MPL6
W=8.69
L=1
nf=2
mult=1
ad=1.26 as=2.5201 pd=9.27 ps=18.54
nrd=0 nrs=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1860 -230 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 1860 -170 0 1 {name=l126 lab=VN}
C {lab_pin.sym} 1820 -200 0 0 {name=l127 lab=G6}
C {lab_pin.sym} 1860 -200 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1840 -40 0 0 {name=MNP6
W=1.91
L=0.15
nf=1
mult=1
ad=0.5539 as=0.5539 pd=4.4 ps=4.4
nrd=0 nrs=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1860 -70 0 1 {name=l129 lab=VA}
C {lab_pin.sym} 1860 -10 0 1 {name=l130 lab=G6}
C {lab_pin.sym} 1820 -40 0 0 {name=l131 lab=SEL6}
C {lab_pin.sym} 1860 -40 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -120 0 0 {name=MPU6
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1860 -150 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 1860 -90 0 1 {name=l134 lab=G6}
C {lab_pin.sym} 1820 -120 0 0 {name=l135 lab=SEL6}
C {lab_pin.sym} 1860 -120 0 1 {name=l136 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1840 60 0 0 {name=MPI6
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1860 30 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 1860 90 0 1 {name=l138 lab=SEL6}
C {lab_pin.sym} 1820 60 0 0 {name=l139 lab=SELB6}
C {lab_pin.sym} 1860 60 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1840 140 0 0 {name=MNI6
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1860 110 0 1 {name=l141 lab=SEL6}
C {lab_pin.sym} 1860 170 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 1820 140 0 0 {name=l143 lab=SELB6}
C {lab_pin.sym} 1860 140 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 -200 0 0 {name=MPL7
W=12.92
L=1
nf=3
mult=1
ad=2.4979 as=2.4979 pd=18.39 ps=18.39
nrd=0 nrs=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2100 -230 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 2100 -170 0 1 {name=l146 lab=VN}
C {lab_pin.sym} 2060 -200 0 0 {name=l147 lab=G7}
C {lab_pin.sym} 2100 -200 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 -40 0 0 {name=MNP7
W=2.84
L=0.15
nf=1
mult=1
ad=0.8236 as=0.8236 pd=6.26 ps=6.26
nrd=0 nrs=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2100 -70 0 1 {name=l149 lab=VA}
C {lab_pin.sym} 2100 -10 0 1 {name=l150 lab=G7}
C {lab_pin.sym} 2060 -40 0 0 {name=l151 lab=SEL7}
C {lab_pin.sym} 2100 -40 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -120 0 0 {name=MPU7
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2100 -150 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 2100 -90 0 1 {name=l154 lab=G7}
C {lab_pin.sym} 2060 -120 0 0 {name=l155 lab=SEL7}
C {lab_pin.sym} 2100 -120 0 1 {name=l156 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2080 60 0 0 {name=MPI7
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2100 30 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} 2100 90 0 1 {name=l158 lab=SEL7}
C {lab_pin.sym} 2060 60 0 0 {name=l159 lab=SELB7}
C {lab_pin.sym} 2100 60 0 1 {name=l160 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2080 140 0 0 {name=MNI7
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2100 110 0 1 {name=l161 lab=SEL7}
C {lab_pin.sym} 2100 170 0 1 {name=l162 lab=VSS}
C {lab_pin.sym} 2060 140 0 0 {name=l163 lab=SELB7}
C {lab_pin.sym} 2100 140 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=MND
W=5.1
L=0.3
nf=3
mult=1
ad=0.986 as=0.986 pd=7.96 ps=7.96
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 250 0 1 {name=l165 lab=VN}
C {lab_pin.sym} 20 310 0 1 {name=l166 lab=VSS}
C {lab_pin.sym} -20 280 0 0 {name=l167 lab=VN}
C {lab_pin.sym} 20 280 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 280 0 0 {name=MNM
W=10.2
L=0.3
nf=6
mult=1
ad=1.479 as=1.972 pd=11.94 ps=15.92
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 260 250 0 1 {name=l169 lab=VP}
C {lab_pin.sym} 260 310 0 1 {name=l170 lab=VSS}
C {lab_pin.sym} 220 280 0 0 {name=l171 lab=VN}
C {lab_pin.sym} 260 280 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 400 0 0 {name=MPD
W=25.5
L=0.5
nf=10
mult=1
ad=3.6975 as=4.437 pd=28.4 ps=34.08
nrd=0 nrs=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 260 370 0 1 {name=l173 lab=VDD}
C {lab_pin.sym} 260 430 0 1 {name=l174 lab=VP}
C {lab_pin.sym} 220 400 0 0 {name=l175 lab=VP}
C {lab_pin.sym} 260 400 0 1 {name=l176 lab=VDD}
C {capa.sym} 560 120 0 0 {name=CWVA
m=1
value=9f}
C {lab_pin.sym} 560 90 0 1 {name=l177 lab=VA}
C {lab_pin.sym} 560 150 0 1 {name=l178 lab=VSS}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=VCTRL}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=SELB7}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=SELB6}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=SELB5}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=SELB4}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=SELB3}
C {ipin.sym} -400 -180 0 0 {name=p7 lab=SELB2}
C {ipin.sym} -400 -160 0 0 {name=p8 lab=SELB1}
C {ipin.sym} -400 -140 0 0 {name=p9 lab=SELB0}
C {opin.sym} -340 -120 0 0 {name=p10 lab=VP}
C {opin.sym} -340 -100 0 0 {name=p11 lab=VN}
C {iopin.sym} -400 -80 0 0 {name=p12 lab=VDD}
C {iopin.sym} -400 -60 0 0 {name=p13 lab=VSS}
