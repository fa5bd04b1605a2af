v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VCTRL device, 1 um long for flicker} 45 110 0 0 0.15 0.15 {}
T {degeneration, sets the VCTRL slope} 45 230 0 0 0.15 0.15 {}
T {fixed part of the branch current, so the stages are starved lightly} 225 110 0 0 0.15 0.15 {}
T {branch diode, 10 units, 1 um long for flicker} 45 -130 0 0 0.15 0.15 {}
T {band 0 leg, 10 units} 285 -130 0 0 0.15 0.15 {}
T {switch, a sixth of its leg, so the leg stays in saturation} 285 -50 0 0 0.15 0.15 {}
T {band 1 leg, 12 units} 485 -130 0 0 0.15 0.15 {}
T {switch, a sixth of its leg, so the leg stays in saturation} 485 -50 0 0 0.15 0.15 {}
T {band 2 leg, 14.7 units} 685 -130 0 0 0.15 0.15 {}
T {switch, a sixth of its leg, so the leg stays in saturation} 685 -50 0 0 0.15 0.15 {}
T {band 3 leg, 18.3 units} 885 -130 0 0 0.15 0.15 {}
T {switch, a sixth of its leg, so the leg stays in saturation} 885 -50 0 0 0.15 0.15 {}
T {band 4 leg, 23 units} 1085 -130 0 0 0.15 0.15 {}
T {switch, a sixth of its leg, so the leg stays in saturation} 1085 -50 0 0 0.15 0.15 {}
T {band 5 leg, 30 units} 1285 -130 0 0 0.15 0.15 {}
T {switch, a sixth of its leg, so the leg stays in saturation} 1285 -50 0 0 0.15 0.15 {}
T {band 6 leg, 40 units} 1485 -130 0 0 0.15 0.15 {}
T {switch, a sixth of its leg, so the leg stays in saturation} 1485 -50 0 0 0.15 0.15 {}
T {band 7 leg, 60 units} 1685 -130 0 0 0.15 0.15 {}
T {switch, a sixth of its leg, so the leg stays in saturation} 1685 -50 0 0 0.15 0.15 {}
T {VN diode, 50 uA or more in band 0, length of the stage sources} 45 270 0 0 0.15 0.15 {}
T {copies the VN diode current into the VP diode} 285 270 0 0 0.15 0.15 {}
T {VP diode, length of the stage sources} 285 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MC
W=6.8
L=1
nf=4
mult=1
ad=0.986 as=1.479 pd=7.96 ps=11.94
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 90 0 1 {name=l1 lab=VA}
C {lab_pin.sym} 20 150 0 1 {name=l2 lab=SC}
C {lab_pin.sym} -20 120 0 0 {name=l3 lab=VCTRL}
C {lab_pin.sym} 20 120 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 20 240 0 0 {name=RC
W=0.69
L=11.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 20 210 0 1 {name=l5 lab=SC}
C {lab_pin.sym} 20 270 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 0 240 0 0 {name=l7 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 120 0 0 {name=RF
W=0.69
L=69.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 90 0 1 {name=l8 lab=VA}
C {lab_pin.sym} 200 150 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 180 120 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -120 0 0 {name=MPA
W=17
L=1
nf=4
mult=1
ad=2.465 as=3.6975 pd=18.16 ps=27.24
nrd=0 nrs=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -150 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 20 -90 0 1 {name=l12 lab=VA}
C {lab_pin.sym} -20 -120 0 0 {name=l13 lab=VA}
C {lab_pin.sym} 20 -120 0 1 {name=l14 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -120 0 0 {name=MPL0
W=17
L=1
nf=4
mult=1
ad=2.465 as=3.6975 pd=18.16 ps=27.24
nrd=0 nrs=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 260 -150 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 260 -90 0 1 {name=l16 lab=L0}
C {lab_pin.sym} 220 -120 0 0 {name=l17 lab=VA}
C {lab_pin.sym} 260 -120 0 1 {name=l18 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 240 -40 0 0 {name=MPS0
W=2.9
L=0.15
nf=1
mult=1
ad=0.841 as=0.841 pd=6.38 ps=6.38
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 260 -70 0 1 {name=l19 lab=L0}
C {lab_pin.sym} 260 -10 0 1 {name=l20 lab=VN}
C {lab_pin.sym} 220 -40 0 0 {name=l21 lab=SELB0}
C {lab_pin.sym} 260 -40 0 1 {name=l22 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 -120 0 0 {name=MPL1
W=20.4
L=1
nf=5
mult=1
ad=3.5496 as=3.5496 pd=26.22 ps=26.22
nrd=0 nrs=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 460 -150 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 460 -90 0 1 {name=l24 lab=L1}
C {lab_pin.sym} 420 -120 0 0 {name=l25 lab=VA}
C {lab_pin.sym} 460 -120 0 1 {name=l26 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 440 -40 0 0 {name=MPS1
W=3.5
L=0.15
nf=1
mult=1
ad=1.015 as=1.015 pd=7.58 ps=7.58
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 460 -70 0 1 {name=l27 lab=L1}
C {lab_pin.sym} 460 -10 0 1 {name=l28 lab=VN}
C {lab_pin.sym} 420 -40 0 0 {name=l29 lab=SELB1}
C {lab_pin.sym} 460 -40 0 1 {name=l30 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -120 0 0 {name=MPL2
W=24.99
L=1
nf=6
mult=1
ad=3.6235 as=4.8314 pd=26.73 ps=35.64
nrd=0 nrs=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 660 -150 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 660 -90 0 1 {name=l32 lab=L2}
C {lab_pin.sym} 620 -120 0 0 {name=l33 lab=VA}
C {lab_pin.sym} 660 -120 0 1 {name=l34 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 -40 0 0 {name=MPS2
W=4.2
L=0.15
nf=2
mult=1
ad=0.609 as=1.218 pd=4.78 ps=9.56
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 660 -70 0 1 {name=l35 lab=L2}
C {lab_pin.sym} 660 -10 0 1 {name=l36 lab=VN}
C {lab_pin.sym} 620 -40 0 0 {name=l37 lab=SELB2}
C {lab_pin.sym} 660 -40 0 1 {name=l38 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -120 0 0 {name=MPL3
W=31.11
L=1
nf=8
mult=1
ad=4.5109 as=5.6387 pd=33.43 ps=41.7875
nrd=0 nrs=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 860 -150 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 860 -90 0 1 {name=l40 lab=L3}
C {lab_pin.sym} 820 -120 0 0 {name=l41 lab=VA}
C {lab_pin.sym} 860 -120 0 1 {name=l42 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 840 -40 0 0 {name=MPS3
W=5.3
L=0.15
nf=2
mult=1
ad=0.7685 as=1.537 pd=5.88 ps=11.76
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 -70 0 1 {name=l43 lab=L3}
C {lab_pin.sym} 860 -10 0 1 {name=l44 lab=VN}
C {lab_pin.sym} 820 -40 0 0 {name=l45 lab=SELB3}
C {lab_pin.sym} 860 -40 0 1 {name=l46 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 -120 0 0 {name=MPL4
W=39.1
L=1
nf=10
mult=1
ad=5.6695 as=6.8034 pd=42 ps=50.4
nrd=0 nrs=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1060 -150 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1060 -90 0 1 {name=l48 lab=L4}
C {lab_pin.sym} 1020 -120 0 0 {name=l49 lab=VA}
C {lab_pin.sym} 1060 -120 0 1 {name=l50 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -40 0 0 {name=MPS4
W=6.6
L=0.15
nf=2
mult=1
ad=0.957 as=1.914 pd=7.18 ps=14.36
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 -70 0 1 {name=l51 lab=L4}
C {lab_pin.sym} 1060 -10 0 1 {name=l52 lab=VN}
C {lab_pin.sym} 1020 -40 0 0 {name=l53 lab=SELB4}
C {lab_pin.sym} 1060 -40 0 1 {name=l54 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 -120 0 0 {name=MPL5
W=51
L=1
nf=13
mult=1
ad=7.9638 as=7.9638 pd=58.9831 ps=58.9831
nrd=0 nrs=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1260 -150 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1260 -90 0 1 {name=l56 lab=L5}
C {lab_pin.sym} 1220 -120 0 0 {name=l57 lab=VA}
C {lab_pin.sym} 1260 -120 0 1 {name=l58 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -40 0 0 {name=MPS5
W=8.7
L=0.15
nf=3
mult=1
ad=1.682 as=1.682 pd=12.76 ps=12.76
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1260 -70 0 1 {name=l59 lab=L5}
C {lab_pin.sym} 1260 -10 0 1 {name=l60 lab=VN}
C {lab_pin.sym} 1220 -40 0 0 {name=l61 lab=SELB5}
C {lab_pin.sym} 1260 -40 0 1 {name=l62 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 -120 0 0 {name=MPL6
W=68
L=1
nf=17
mult=1
ad=10.44 as=10.44 pd=77.22 ps=77.22
nrd=0 nrs=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1460 -150 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1460 -90 0 1 {name=l64 lab=L6}
C {lab_pin.sym} 1420 -120 0 0 {name=l65 lab=VA}
C {lab_pin.sym} 1460 -120 0 1 {name=l66 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -40 0 0 {name=MPS6
W=11.6
L=0.15
nf=3
mult=1
ad=2.2427 as=2.2427 pd=16.6267 ps=16.6267
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1460 -70 0 1 {name=l67 lab=L6}
C {lab_pin.sym} 1460 -10 0 1 {name=l68 lab=VN}
C {lab_pin.sym} 1420 -40 0 0 {name=l69 lab=SELB6}
C {lab_pin.sym} 1460 -40 0 1 {name=l70 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 -120 0 0 {name=MPL7
W=102
L=1
nf=26
mult=1
ad=14.79 as=15.9277 pd=109.54 ps=117.9662
nrd=0 nrs=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1660 -150 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 1660 -90 0 1 {name=l72 lab=L7}
C {lab_pin.sym} 1620 -120 0 0 {name=l73 lab=VA}
C {lab_pin.sym} 1660 -120 0 1 {name=l74 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -40 0 0 {name=MPS7
W=17.3
L=0.15
nf=5
mult=1
ad=3.0102 as=3.0102 pd=22.5 ps=22.5
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1660 -70 0 1 {name=l75 lab=L7}
C {lab_pin.sym} 1660 -10 0 1 {name=l76 lab=VN}
C {lab_pin.sym} 1620 -40 0 0 {name=l77 lab=SELB7}
C {lab_pin.sym} 1660 -40 0 1 {name=l78 lab=VDD}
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
C {lab_pin.sym} 20 250 0 1 {name=l79 lab=VN}
C {lab_pin.sym} 20 310 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} -20 280 0 0 {name=l81 lab=VN}
C {lab_pin.sym} 20 280 0 1 {name=l82 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 280 0 0 {name=MNM
W=5.1
L=0.3
nf=3
mult=1
ad=0.986 as=0.986 pd=7.96 ps=7.96
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 260 250 0 1 {name=l83 lab=VP}
C {lab_pin.sym} 260 310 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 220 280 0 0 {name=l85 lab=VN}
C {lab_pin.sym} 260 280 0 1 {name=l86 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 120 0 0 {name=MPD
W=12.75
L=0.5
nf=5
mult=1
ad=2.2185 as=2.2185 pd=17.04 ps=17.04
nrd=0 nrs=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 260 90 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 260 150 0 1 {name=l88 lab=VP}
C {lab_pin.sym} 220 120 0 0 {name=l89 lab=VP}
C {lab_pin.sym} 260 120 0 1 {name=l90 lab=VDD}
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
