v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RST complement, drives both flops within the divider's arming pulse} -40 -85 0 0 0.2 0.2 {}
T {clock inverter, same on both inputs} 560 -85 0 0 0.2 0.2 {}
T {flop U: X discharge stack arms it, not timed} 1160 -85 0 0 0.2 0.2 {}
T {clear of X from the slow delay node, starts conducting early in its fall} 2060 -85 0 0 0.2 0.2 {}
T {reset from RST, as strong as the clear, so a 150 ps pulse clears X} -40 175 0 0 0.2 0.2 {}
T {ends the pulse} 260 175 0 0 0.2 0.2 {}
T {pull-up stack starts the pulse} 560 175 0 0 0.2 0.2 {}
T {keeper pair holds Y while the clock is low} 1160 175 0 0 0.2 0.2 {}
T {clock inverter, same on both inputs} -40 435 0 0 0.2 0.2 {}
T {flop D: X discharge stack arms it, not timed} 560 435 0 0 0.2 0.2 {}
T {clear of X from the slow delay node, starts conducting early in its fall} 1460 435 0 0 0.2 0.2 {}
T {reset from RST, as strong as the clear, so a 150 ps pulse clears X} 1760 435 0 0 0.2 0.2 {}
T {ends the pulse} 2060 435 0 0 0.2 0.2 {}
T {pull-up stack starts the pulse} -40 695 0 0 0.2 0.2 {}
T {keeper pair holds Y while the clock is low} 560 695 0 0 0.2 0.2 {}
T {both flops set, drives the delay resistor} 1760 695 0 0 0.2 0.2 {}
T {same NAND with the stack order swapped, so either late input sees the same delay} 560 955 0 0 0.2 0.2 {}
T {reset delay resistor, long so that the poly RC sets most of the delay and the trim step spreads less} 1760 955 0 0 0.2 0.2 {}
T {reset delay capacitor, gate oxide} 2060 955 0 0 0.2 0.2 {}
T {buffer keeps the output load off Y} -40 1215 0 0 0.2 0.2 {}
T {buffer keeps the output load off Y} 1160 1215 0 0 0.2 0.2 {}
T {UP true path, first inverter} -40 1475 0 0 0.2 0.2 {}
T {UP driver into the pump gates} 560 1475 0 0 0.2 0.2 {}
T {UPB pass gate, always on, matches one inverter delay} 1160 1475 0 0 0.2 0.2 {}
T {UPB driver into the pump gates} 1760 1475 0 0 0.2 0.2 {}
T {weak cross-coupled pair aligns the crossings} -40 1735 0 0 0.2 0.2 {}
T {DN true path, first inverter} 1160 1735 0 0 0.2 0.2 {}
T {DN driver into the pump gates} 1760 1735 0 0 0.2 0.2 {}
T {DNB pass gate, always on, matches one inverter delay} -40 1995 0 0 0.2 0.2 {}
T {DNB driver into the pump gates} 560 1995 0 0 0.2 0.2 {}
T {weak cross-coupled pair aligns the crossings} 1160 1995 0 0 0.2 0.2 {}
T {window delay, sets the 50 ps lock window} -40 2255 0 0 0.2 0.2 {}
T {window delay, sets the 50 ps lock window} 560 2255 0 0 0.2 0.2 {}
T {either flop set more than a window ago, two halves with the stack order swapped} 1160 2255 0 0 0.2 0.2 {}
T {copy of the reset AND, closes the sampling latch} 1160 2515 0 0 0.2 0.2 {}
T {sampling latch, open until both flops are set} 1160 2775 0 0 0.2 0.2 {}
T {sampled high while the reset runs} 1760 3295 0 0 0.2 0.2 {}
T {set-reset latch, WCLR wins} 560 3555 0 0 0.2 0.2 {}
T {WIDE output} 560 3815 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MIRP
W=3
L=0.15
nf=1
mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=RSTB}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=RST}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MIRN
W=1.5
L=0.15
nf=1
mult=1
ad=0.435 as=0.435 pd=3.58 ps=3.58
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=RSTB}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=RST}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MIUP
W=1.68
L=0.15
nf=1
mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=CKU}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=REF}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MIUN
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=CKU}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=REF}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MU1
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=NU1}
C {lab_pin.sym} 1220 30 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=RSTB}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MU2
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=NU2}
C {lab_pin.sym} 1520 30 0 1 {name=l22 lab=NU1}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=CLRB}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MU3
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 -30 0 1 {name=l25 lab=XU}
C {lab_pin.sym} 1820 30 0 1 {name=l26 lab=NU2}
C {lab_pin.sym} 1780 0 0 0 {name=l27 lab=CKU}
C {lab_pin.sym} 1820 0 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MU4
W=2.52
L=0.15
nf=1
mult=1
ad=0.7308 as=0.7308 pd=5.62 ps=5.62
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 -30 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 2120 30 0 1 {name=l30 lab=XU}
C {lab_pin.sym} 2080 0 0 0 {name=l31 lab=CLRB}
C {lab_pin.sym} 2120 0 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MU5
W=2.52
L=0.15
nf=1
mult=1
ad=0.7308 as=0.7308 pd=5.62 ps=5.62
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 230 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 20 290 0 1 {name=l34 lab=XU}
C {lab_pin.sym} -20 260 0 0 {name=l35 lab=RSTB}
C {lab_pin.sym} 20 260 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=MU6
W=2.52
L=0.15
nf=1
mult=1
ad=0.7308 as=0.7308 pd=5.62 ps=5.62
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 230 0 1 {name=l37 lab=YU}
C {lab_pin.sym} 320 290 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 280 260 0 0 {name=l39 lab=XU}
C {lab_pin.sym} 320 260 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 260 0 0 {name=MU7
W=2.52
L=0.15
nf=1
mult=1
ad=0.7308 as=0.7308 pd=5.62 ps=5.62
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 230 0 1 {name=l41 lab=PU1}
C {lab_pin.sym} 620 290 0 1 {name=l42 lab=YU}
C {lab_pin.sym} 580 260 0 0 {name=l43 lab=CKU}
C {lab_pin.sym} 620 260 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 260 0 0 {name=MU8
W=2.52
L=0.15
nf=1
mult=1
ad=0.7308 as=0.7308 pd=5.62 ps=5.62
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 230 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 920 290 0 1 {name=l46 lab=PU1}
C {lab_pin.sym} 880 260 0 0 {name=l47 lab=XU}
C {lab_pin.sym} 920 260 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 260 0 0 {name=MUKP
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 230 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1220 290 0 1 {name=l50 lab=KU}
C {lab_pin.sym} 1180 260 0 0 {name=l51 lab=YU}
C {lab_pin.sym} 1220 260 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 260 0 0 {name=MUKN
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 230 0 1 {name=l53 lab=KU}
C {lab_pin.sym} 1520 290 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 1480 260 0 0 {name=l55 lab=YU}
C {lab_pin.sym} 1520 260 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 260 0 0 {name=MULP
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 230 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1820 290 0 1 {name=l58 lab=YU}
C {lab_pin.sym} 1780 260 0 0 {name=l59 lab=KU}
C {lab_pin.sym} 1820 260 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 260 0 0 {name=MULN
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 230 0 1 {name=l61 lab=YU}
C {lab_pin.sym} 2120 290 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 2080 260 0 0 {name=l63 lab=KU}
C {lab_pin.sym} 2120 260 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MIDP
W=1.68
L=0.15
nf=1
mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 490 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 20 550 0 1 {name=l66 lab=CKD}
C {lab_pin.sym} -20 520 0 0 {name=l67 lab=FB}
C {lab_pin.sym} 20 520 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=MIDN
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 490 0 1 {name=l69 lab=CKD}
C {lab_pin.sym} 320 550 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 280 520 0 0 {name=l71 lab=FB}
C {lab_pin.sym} 320 520 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=MD1
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 490 0 1 {name=l73 lab=ND1}
C {lab_pin.sym} 620 550 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 580 520 0 0 {name=l75 lab=RSTB}
C {lab_pin.sym} 620 520 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 520 0 0 {name=MD2
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 490 0 1 {name=l77 lab=ND2}
C {lab_pin.sym} 920 550 0 1 {name=l78 lab=ND1}
C {lab_pin.sym} 880 520 0 0 {name=l79 lab=CLRB}
C {lab_pin.sym} 920 520 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=MD3
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 490 0 1 {name=l81 lab=XD}
C {lab_pin.sym} 1220 550 0 1 {name=l82 lab=ND2}
C {lab_pin.sym} 1180 520 0 0 {name=l83 lab=CKD}
C {lab_pin.sym} 1220 520 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 520 0 0 {name=MD4
W=2.52
L=0.15
nf=1
mult=1
ad=0.7308 as=0.7308 pd=5.62 ps=5.62
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 490 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1520 550 0 1 {name=l86 lab=XD}
C {lab_pin.sym} 1480 520 0 0 {name=l87 lab=CLRB}
C {lab_pin.sym} 1520 520 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 520 0 0 {name=MD5
W=2.52
L=0.15
nf=1
mult=1
ad=0.7308 as=0.7308 pd=5.62 ps=5.62
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 490 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1820 550 0 1 {name=l90 lab=XD}
C {lab_pin.sym} 1780 520 0 0 {name=l91 lab=RSTB}
C {lab_pin.sym} 1820 520 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 520 0 0 {name=MD6
W=2.52
L=0.15
nf=1
mult=1
ad=0.7308 as=0.7308 pd=5.62 ps=5.62
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 490 0 1 {name=l93 lab=YD}
C {lab_pin.sym} 2120 550 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 2080 520 0 0 {name=l95 lab=XD}
C {lab_pin.sym} 2120 520 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=MD7
W=2.52
L=0.15
nf=1
mult=1
ad=0.7308 as=0.7308 pd=5.62 ps=5.62
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 750 0 1 {name=l97 lab=PD1}
C {lab_pin.sym} 20 810 0 1 {name=l98 lab=YD}
C {lab_pin.sym} -20 780 0 0 {name=l99 lab=CKD}
C {lab_pin.sym} 20 780 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 780 0 0 {name=MD8
W=2.52
L=0.15
nf=1
mult=1
ad=0.7308 as=0.7308 pd=5.62 ps=5.62
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 750 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 320 810 0 1 {name=l102 lab=PD1}
C {lab_pin.sym} 280 780 0 0 {name=l103 lab=XD}
C {lab_pin.sym} 320 780 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 780 0 0 {name=MDKP
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 750 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 620 810 0 1 {name=l106 lab=KD}
C {lab_pin.sym} 580 780 0 0 {name=l107 lab=YD}
C {lab_pin.sym} 620 780 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 780 0 0 {name=MDKN
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 750 0 1 {name=l109 lab=KD}
C {lab_pin.sym} 920 810 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 880 780 0 0 {name=l111 lab=YD}
C {lab_pin.sym} 920 780 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 780 0 0 {name=MDLP
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 750 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 1220 810 0 1 {name=l114 lab=YD}
C {lab_pin.sym} 1180 780 0 0 {name=l115 lab=KD}
C {lab_pin.sym} 1220 780 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 780 0 0 {name=MDLN
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 750 0 1 {name=l117 lab=YD}
C {lab_pin.sym} 1520 810 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 1480 780 0 0 {name=l119 lab=KD}
C {lab_pin.sym} 1520 780 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 780 0 0 {name=MRNP1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 750 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 1820 810 0 1 {name=l122 lab=BOTHB}
C {lab_pin.sym} 1780 780 0 0 {name=l123 lab=YU}
C {lab_pin.sym} 1820 780 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 780 0 0 {name=MRNP2
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 750 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 2120 810 0 1 {name=l126 lab=BOTHB}
C {lab_pin.sym} 2080 780 0 0 {name=l127 lab=YD}
C {lab_pin.sym} 2120 780 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MRNN2
W=1.26
L=0.15
nf=1
mult=1
ad=0.3654 as=0.3654 pd=3.1 ps=3.1
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1010 0 1 {name=l129 lab=rn_1}
C {lab_pin.sym} 20 1070 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} -20 1040 0 0 {name=l131 lab=YD}
C {lab_pin.sym} 20 1040 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1040 0 0 {name=MRNN1
W=1.26
L=0.15
nf=1
mult=1
ad=0.3654 as=0.3654 pd=3.1 ps=3.1
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 1010 0 1 {name=l133 lab=BOTHB}
C {lab_pin.sym} 320 1070 0 1 {name=l134 lab=rn_1}
C {lab_pin.sym} 280 1040 0 0 {name=l135 lab=YU}
C {lab_pin.sym} 320 1040 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 1040 0 0 {name=MRMP1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 1010 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 620 1070 0 1 {name=l138 lab=BOTHB}
C {lab_pin.sym} 580 1040 0 0 {name=l139 lab=YD}
C {lab_pin.sym} 620 1040 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 1040 0 0 {name=MRMP2
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 1010 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 920 1070 0 1 {name=l142 lab=BOTHB}
C {lab_pin.sym} 880 1040 0 0 {name=l143 lab=YU}
C {lab_pin.sym} 920 1040 0 1 {name=l144 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1040 0 0 {name=MRMN2
W=1.26
L=0.15
nf=1
mult=1
ad=0.3654 as=0.3654 pd=3.1 ps=3.1
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 1010 0 1 {name=l145 lab=rm_1}
C {lab_pin.sym} 1220 1070 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} 1180 1040 0 0 {name=l147 lab=YU}
C {lab_pin.sym} 1220 1040 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1040 0 0 {name=MRMN1
W=1.26
L=0.15
nf=1
mult=1
ad=0.3654 as=0.3654 pd=3.1 ps=3.1
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 1010 0 1 {name=l149 lab=BOTHB}
C {lab_pin.sym} 1520 1070 0 1 {name=l150 lab=rm_1}
C {lab_pin.sym} 1480 1040 0 0 {name=l151 lab=YD}
C {lab_pin.sym} 1520 1040 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 1040 0 0 {name=RD1
W=0.35
L=16
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 1010 0 1 {name=l153 lab=BOTHB}
C {lab_pin.sym} 1800 1070 0 1 {name=l154 lab=CLRB}
C {lab_pin.sym} 1780 1040 0 0 {name=l155 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1040 0 0 {name=MRD2
W=0.9
L=0.9
nf=1
mult=1
ad=0.261 as=0.261 pd=2.38 ps=2.38
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 1010 0 1 {name=l156 lab=VSS}
C {lab_pin.sym} 2120 1070 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 2080 1040 0 0 {name=l158 lab=CLRB}
C {lab_pin.sym} 2120 1040 0 1 {name=l159 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MQUP
W=1.68
L=0.15
nf=1
mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1270 0 1 {name=l160 lab=VDD}
C {lab_pin.sym} 20 1330 0 1 {name=l161 lab=QUB}
C {lab_pin.sym} -20 1300 0 0 {name=l162 lab=YU}
C {lab_pin.sym} 20 1300 0 1 {name=l163 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 1300 0 0 {name=MQUN
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 1270 0 1 {name=l164 lab=QUB}
C {lab_pin.sym} 320 1330 0 1 {name=l165 lab=VSS}
C {lab_pin.sym} 280 1300 0 0 {name=l166 lab=YU}
C {lab_pin.sym} 320 1300 0 1 {name=l167 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 1300 0 0 {name=MQU2P
W=2.52
L=0.15
nf=1
mult=1
ad=0.7308 as=0.7308 pd=5.62 ps=5.62
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 1270 0 1 {name=l168 lab=VDD}
C {lab_pin.sym} 620 1330 0 1 {name=l169 lab=QU}
C {lab_pin.sym} 580 1300 0 0 {name=l170 lab=QUB}
C {lab_pin.sym} 620 1300 0 1 {name=l171 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 1300 0 0 {name=MQU2N
W=1.26
L=0.15
nf=1
mult=1
ad=0.3654 as=0.3654 pd=3.1 ps=3.1
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 1270 0 1 {name=l172 lab=QU}
C {lab_pin.sym} 920 1330 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 880 1300 0 0 {name=l174 lab=QUB}
C {lab_pin.sym} 920 1300 0 1 {name=l175 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1300 0 0 {name=MQDP
W=1.68
L=0.15
nf=1
mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 1270 0 1 {name=l176 lab=VDD}
C {lab_pin.sym} 1220 1330 0 1 {name=l177 lab=QDB}
C {lab_pin.sym} 1180 1300 0 0 {name=l178 lab=YD}
C {lab_pin.sym} 1220 1300 0 1 {name=l179 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1300 0 0 {name=MQDN
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 1270 0 1 {name=l180 lab=QDB}
C {lab_pin.sym} 1520 1330 0 1 {name=l181 lab=VSS}
C {lab_pin.sym} 1480 1300 0 0 {name=l182 lab=YD}
C {lab_pin.sym} 1520 1300 0 1 {name=l183 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1300 0 0 {name=MQD2P
W=2.52
L=0.15
nf=1
mult=1
ad=0.7308 as=0.7308 pd=5.62 ps=5.62
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 1270 0 1 {name=l184 lab=VDD}
C {lab_pin.sym} 1820 1330 0 1 {name=l185 lab=QD}
C {lab_pin.sym} 1780 1300 0 0 {name=l186 lab=QDB}
C {lab_pin.sym} 1820 1300 0 1 {name=l187 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1300 0 0 {name=MQD2N
W=1.26
L=0.15
nf=1
mult=1
ad=0.3654 as=0.3654 pd=3.1 ps=3.1
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 1270 0 1 {name=l188 lab=QD}
C {lab_pin.sym} 2120 1330 0 1 {name=l189 lab=VSS}
C {lab_pin.sym} 2080 1300 0 0 {name=l190 lab=QDB}
C {lab_pin.sym} 2120 1300 0 1 {name=l191 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=MOU1P
W=1.68
L=0.15
nf=1
mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1530 0 1 {name=l192 lab=VDD}
C {lab_pin.sym} 20 1590 0 1 {name=l193 lab=UQB}
C {lab_pin.sym} -20 1560 0 0 {name=l194 lab=QU}
C {lab_pin.sym} 20 1560 0 1 {name=l195 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 1560 0 0 {name=MOU1N
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 1530 0 1 {name=l196 lab=UQB}
C {lab_pin.sym} 320 1590 0 1 {name=l197 lab=VSS}
C {lab_pin.sym} 280 1560 0 0 {name=l198 lab=QU}
C {lab_pin.sym} 320 1560 0 1 {name=l199 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 1560 0 0 {name=MOU2P
W=3.36
L=0.15
nf=1
mult=1
ad=0.9744 as=0.9744 pd=7.3 ps=7.3
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 1530 0 1 {name=l200 lab=VDD}
C {lab_pin.sym} 620 1590 0 1 {name=l201 lab=UP}
C {lab_pin.sym} 580 1560 0 0 {name=l202 lab=UQB}
C {lab_pin.sym} 620 1560 0 1 {name=l203 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 1560 0 0 {name=MOU2N
W=1.68
L=0.15
nf=1
mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 1530 0 1 {name=l204 lab=UP}
C {lab_pin.sym} 920 1590 0 1 {name=l205 lab=VSS}
C {lab_pin.sym} 880 1560 0 0 {name=l206 lab=UQB}
C {lab_pin.sym} 920 1560 0 1 {name=l207 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1560 0 0 {name=MOUTN
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 1530 0 1 {name=l208 lab=UQT}
C {lab_pin.sym} 1220 1590 0 1 {name=l209 lab=QU}
C {lab_pin.sym} 1180 1560 0 0 {name=l210 lab=VDD}
C {lab_pin.sym} 1220 1560 0 1 {name=l211 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1560 0 0 {name=MOUTP
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 1530 0 1 {name=l212 lab=QU}
C {lab_pin.sym} 1520 1590 0 1 {name=l213 lab=UQT}
C {lab_pin.sym} 1480 1560 0 0 {name=l214 lab=VSS}
C {lab_pin.sym} 1520 1560 0 1 {name=l215 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1560 0 0 {name=MOU3P
W=3.36
L=0.15
nf=1
mult=1
ad=0.9744 as=0.9744 pd=7.3 ps=7.3
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 1530 0 1 {name=l216 lab=VDD}
C {lab_pin.sym} 1820 1590 0 1 {name=l217 lab=UPB}
C {lab_pin.sym} 1780 1560 0 0 {name=l218 lab=UQT}
C {lab_pin.sym} 1820 1560 0 1 {name=l219 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1560 0 0 {name=MOU3N
W=1.68
L=0.15
nf=1
mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 1530 0 1 {name=l220 lab=UPB}
C {lab_pin.sym} 2120 1590 0 1 {name=l221 lab=VSS}
C {lab_pin.sym} 2080 1560 0 0 {name=l222 lab=UQT}
C {lab_pin.sym} 2120 1560 0 1 {name=l223 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1820 0 0 {name=MOU4P
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1790 0 1 {name=l224 lab=VDD}
C {lab_pin.sym} 20 1850 0 1 {name=l225 lab=UPB}
C {lab_pin.sym} -20 1820 0 0 {name=l226 lab=UP}
C {lab_pin.sym} 20 1820 0 1 {name=l227 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 1820 0 0 {name=MOU4N
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 1790 0 1 {name=l228 lab=UPB}
C {lab_pin.sym} 320 1850 0 1 {name=l229 lab=VSS}
C {lab_pin.sym} 280 1820 0 0 {name=l230 lab=UP}
C {lab_pin.sym} 320 1820 0 1 {name=l231 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 1820 0 0 {name=MOU5P
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 1790 0 1 {name=l232 lab=VDD}
C {lab_pin.sym} 620 1850 0 1 {name=l233 lab=UP}
C {lab_pin.sym} 580 1820 0 0 {name=l234 lab=UPB}
C {lab_pin.sym} 620 1820 0 1 {name=l235 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 1820 0 0 {name=MOU5N
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 1790 0 1 {name=l236 lab=UP}
C {lab_pin.sym} 920 1850 0 1 {name=l237 lab=VSS}
C {lab_pin.sym} 880 1820 0 0 {name=l238 lab=UPB}
C {lab_pin.sym} 920 1820 0 1 {name=l239 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1820 0 0 {name=MOD1P
W=1.68
L=0.15
nf=1
mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 1790 0 1 {name=l240 lab=VDD}
C {lab_pin.sym} 1220 1850 0 1 {name=l241 lab=DQB}
C {lab_pin.sym} 1180 1820 0 0 {name=l242 lab=QD}
C {lab_pin.sym} 1220 1820 0 1 {name=l243 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1820 0 0 {name=MOD1N
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 1790 0 1 {name=l244 lab=DQB}
C {lab_pin.sym} 1520 1850 0 1 {name=l245 lab=VSS}
C {lab_pin.sym} 1480 1820 0 0 {name=l246 lab=QD}
C {lab_pin.sym} 1520 1820 0 1 {name=l247 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1820 0 0 {name=MOD2P
W=3.36
L=0.15
nf=1
mult=1
ad=0.9744 as=0.9744 pd=7.3 ps=7.3
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 1790 0 1 {name=l248 lab=VDD}
C {lab_pin.sym} 1820 1850 0 1 {name=l249 lab=DN}
C {lab_pin.sym} 1780 1820 0 0 {name=l250 lab=DQB}
C {lab_pin.sym} 1820 1820 0 1 {name=l251 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1820 0 0 {name=MOD2N
W=1.68
L=0.15
nf=1
mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 1790 0 1 {name=l252 lab=DN}
C {lab_pin.sym} 2120 1850 0 1 {name=l253 lab=VSS}
C {lab_pin.sym} 2080 1820 0 0 {name=l254 lab=DQB}
C {lab_pin.sym} 2120 1820 0 1 {name=l255 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 2080 0 0 {name=MODTN
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 2050 0 1 {name=l256 lab=DQT}
C {lab_pin.sym} 20 2110 0 1 {name=l257 lab=QD}
C {lab_pin.sym} -20 2080 0 0 {name=l258 lab=VDD}
C {lab_pin.sym} 20 2080 0 1 {name=l259 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 2080 0 0 {name=MODTP
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 2050 0 1 {name=l260 lab=QD}
C {lab_pin.sym} 320 2110 0 1 {name=l261 lab=DQT}
C {lab_pin.sym} 280 2080 0 0 {name=l262 lab=VSS}
C {lab_pin.sym} 320 2080 0 1 {name=l263 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 2080 0 0 {name=MOD3P
W=3.36
L=0.15
nf=1
mult=1
ad=0.9744 as=0.9744 pd=7.3 ps=7.3
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 2050 0 1 {name=l264 lab=VDD}
C {lab_pin.sym} 620 2110 0 1 {name=l265 lab=DNB}
C {lab_pin.sym} 580 2080 0 0 {name=l266 lab=DQT}
C {lab_pin.sym} 620 2080 0 1 {name=l267 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 2080 0 0 {name=MOD3N
W=1.68
L=0.15
nf=1
mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 2050 0 1 {name=l268 lab=DNB}
C {lab_pin.sym} 920 2110 0 1 {name=l269 lab=VSS}
C {lab_pin.sym} 880 2080 0 0 {name=l270 lab=DQT}
C {lab_pin.sym} 920 2080 0 1 {name=l271 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2080 0 0 {name=MOD4P
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 2050 0 1 {name=l272 lab=VDD}
C {lab_pin.sym} 1220 2110 0 1 {name=l273 lab=DNB}
C {lab_pin.sym} 1180 2080 0 0 {name=l274 lab=DN}
C {lab_pin.sym} 1220 2080 0 1 {name=l275 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2080 0 0 {name=MOD4N
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 2050 0 1 {name=l276 lab=DNB}
C {lab_pin.sym} 1520 2110 0 1 {name=l277 lab=VSS}
C {lab_pin.sym} 1480 2080 0 0 {name=l278 lab=DN}
C {lab_pin.sym} 1520 2080 0 1 {name=l279 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2080 0 0 {name=MOD5P
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 2050 0 1 {name=l280 lab=VDD}
C {lab_pin.sym} 1820 2110 0 1 {name=l281 lab=DN}
C {lab_pin.sym} 1780 2080 0 0 {name=l282 lab=DNB}
C {lab_pin.sym} 1820 2080 0 1 {name=l283 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2080 0 0 {name=MOD5N
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 2050 0 1 {name=l284 lab=DN}
C {lab_pin.sym} 2120 2110 0 1 {name=l285 lab=VSS}
C {lab_pin.sym} 2080 2080 0 0 {name=l286 lab=DNB}
C {lab_pin.sym} 2120 2080 0 1 {name=l287 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2340 0 0 {name=MWU1P
W=1.68
L=0.15
nf=1
mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 2310 0 1 {name=l288 lab=VDD}
C {lab_pin.sym} 20 2370 0 1 {name=l289 lab=WUB}
C {lab_pin.sym} -20 2340 0 0 {name=l290 lab=YU}
C {lab_pin.sym} 20 2340 0 1 {name=l291 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 2340 0 0 {name=MWU1N
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 2310 0 1 {name=l292 lab=WUB}
C {lab_pin.sym} 320 2370 0 1 {name=l293 lab=VSS}
C {lab_pin.sym} 280 2340 0 0 {name=l294 lab=YU}
C {lab_pin.sym} 320 2340 0 1 {name=l295 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 2340 0 0 {name=MWD1P
W=1.68
L=0.15
nf=1
mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 2310 0 1 {name=l296 lab=VDD}
C {lab_pin.sym} 620 2370 0 1 {name=l297 lab=WDB}
C {lab_pin.sym} 580 2340 0 0 {name=l298 lab=YD}
C {lab_pin.sym} 620 2340 0 1 {name=l299 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 2340 0 0 {name=MWD1N
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 2310 0 1 {name=l300 lab=WDB}
C {lab_pin.sym} 920 2370 0 1 {name=l301 lab=VSS}
C {lab_pin.sym} 880 2340 0 0 {name=l302 lab=YD}
C {lab_pin.sym} 920 2340 0 1 {name=l303 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2340 0 0 {name=MWDP1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 2310 0 1 {name=l304 lab=VDD}
C {lab_pin.sym} 1220 2370 0 1 {name=l305 lab=WDAT}
C {lab_pin.sym} 1180 2340 0 0 {name=l306 lab=WUB}
C {lab_pin.sym} 1220 2340 0 1 {name=l307 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2340 0 0 {name=MWDP2
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 2310 0 1 {name=l308 lab=VDD}
C {lab_pin.sym} 1520 2370 0 1 {name=l309 lab=WDAT}
C {lab_pin.sym} 1480 2340 0 0 {name=l310 lab=WDB}
C {lab_pin.sym} 1520 2340 0 1 {name=l311 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2340 0 0 {name=MWDN2
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 2310 0 1 {name=l312 lab=wd_1}
C {lab_pin.sym} 1820 2370 0 1 {name=l313 lab=VSS}
C {lab_pin.sym} 1780 2340 0 0 {name=l314 lab=WDB}
C {lab_pin.sym} 1820 2340 0 1 {name=l315 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2340 0 0 {name=MWDN1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 2310 0 1 {name=l316 lab=WDAT}
C {lab_pin.sym} 2120 2370 0 1 {name=l317 lab=wd_1}
C {lab_pin.sym} 2080 2340 0 0 {name=l318 lab=WUB}
C {lab_pin.sym} 2120 2340 0 1 {name=l319 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2600 0 0 {name=MWEP1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 2570 0 1 {name=l320 lab=VDD}
C {lab_pin.sym} 20 2630 0 1 {name=l321 lab=WDAT}
C {lab_pin.sym} -20 2600 0 0 {name=l322 lab=WDB}
C {lab_pin.sym} 20 2600 0 1 {name=l323 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 2600 0 0 {name=MWEP2
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 2570 0 1 {name=l324 lab=VDD}
C {lab_pin.sym} 320 2630 0 1 {name=l325 lab=WDAT}
C {lab_pin.sym} 280 2600 0 0 {name=l326 lab=WUB}
C {lab_pin.sym} 320 2600 0 1 {name=l327 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 2600 0 0 {name=MWEN2
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 2570 0 1 {name=l328 lab=we_1}
C {lab_pin.sym} 620 2630 0 1 {name=l329 lab=VSS}
C {lab_pin.sym} 580 2600 0 0 {name=l330 lab=WUB}
C {lab_pin.sym} 620 2600 0 1 {name=l331 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 2600 0 0 {name=MWEN1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 2570 0 1 {name=l332 lab=WDAT}
C {lab_pin.sym} 920 2630 0 1 {name=l333 lab=we_1}
C {lab_pin.sym} 880 2600 0 0 {name=l334 lab=WDB}
C {lab_pin.sym} 920 2600 0 1 {name=l335 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2600 0 0 {name=MWCP1
W=0.42
L=0.25
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 2570 0 1 {name=l336 lab=VDD}
C {lab_pin.sym} 1220 2630 0 1 {name=l337 lab=WEN}
C {lab_pin.sym} 1180 2600 0 0 {name=l338 lab=YU}
C {lab_pin.sym} 1220 2600 0 1 {name=l339 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2600 0 0 {name=MWCP2
W=0.42
L=0.25
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 2570 0 1 {name=l340 lab=VDD}
C {lab_pin.sym} 1520 2630 0 1 {name=l341 lab=WEN}
C {lab_pin.sym} 1480 2600 0 0 {name=l342 lab=YD}
C {lab_pin.sym} 1520 2600 0 1 {name=l343 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2600 0 0 {name=MWCN2
W=0.42
L=0.25
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 2570 0 1 {name=l344 lab=wc_1}
C {lab_pin.sym} 1820 2630 0 1 {name=l345 lab=VSS}
C {lab_pin.sym} 1780 2600 0 0 {name=l346 lab=YD}
C {lab_pin.sym} 1820 2600 0 1 {name=l347 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2600 0 0 {name=MWCN1
W=0.42
L=0.25
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 2570 0 1 {name=l348 lab=WEN}
C {lab_pin.sym} 2120 2630 0 1 {name=l349 lab=wc_1}
C {lab_pin.sym} 2080 2600 0 0 {name=l350 lab=YU}
C {lab_pin.sym} 2120 2600 0 1 {name=l351 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2860 0 0 {name=MWFP1
W=0.42
L=0.25
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 2830 0 1 {name=l352 lab=VDD}
C {lab_pin.sym} 20 2890 0 1 {name=l353 lab=WEN}
C {lab_pin.sym} -20 2860 0 0 {name=l354 lab=YD}
C {lab_pin.sym} 20 2860 0 1 {name=l355 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 2860 0 0 {name=MWFP2
W=0.42
L=0.25
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 2830 0 1 {name=l356 lab=VDD}
C {lab_pin.sym} 320 2890 0 1 {name=l357 lab=WEN}
C {lab_pin.sym} 280 2860 0 0 {name=l358 lab=YU}
C {lab_pin.sym} 320 2860 0 1 {name=l359 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 2860 0 0 {name=MWFN2
W=0.42
L=0.25
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 2830 0 1 {name=l360 lab=wf_1}
C {lab_pin.sym} 620 2890 0 1 {name=l361 lab=VSS}
C {lab_pin.sym} 580 2860 0 0 {name=l362 lab=YU}
C {lab_pin.sym} 620 2860 0 1 {name=l363 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 2860 0 0 {name=MWFN1
W=0.42
L=0.25
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 2830 0 1 {name=l364 lab=WEN}
C {lab_pin.sym} 920 2890 0 1 {name=l365 lab=wf_1}
C {lab_pin.sym} 880 2860 0 0 {name=l366 lab=YD}
C {lab_pin.sym} 920 2860 0 1 {name=l367 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2860 0 0 {name=MWIP
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 2830 0 1 {name=l368 lab=VDD}
C {lab_pin.sym} 1220 2890 0 1 {name=l369 lab=WDATB}
C {lab_pin.sym} 1180 2860 0 0 {name=l370 lab=WDAT}
C {lab_pin.sym} 1220 2860 0 1 {name=l371 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2860 0 0 {name=MWIN
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 2830 0 1 {name=l372 lab=WDATB}
C {lab_pin.sym} 1520 2890 0 1 {name=l373 lab=VSS}
C {lab_pin.sym} 1480 2860 0 0 {name=l374 lab=WDAT}
C {lab_pin.sym} 1520 2860 0 1 {name=l375 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2860 0 0 {name=MWL3P1
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 2830 0 1 {name=l376 lab=VDD}
C {lab_pin.sym} 1820 2890 0 1 {name=l377 lab=WS1}
C {lab_pin.sym} 1780 2860 0 0 {name=l378 lab=WDAT}
C {lab_pin.sym} 1820 2860 0 1 {name=l379 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2860 0 0 {name=MWL3P2
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 2830 0 1 {name=l380 lab=VDD}
C {lab_pin.sym} 2120 2890 0 1 {name=l381 lab=WS1}
C {lab_pin.sym} 2080 2860 0 0 {name=l382 lab=WEN}
C {lab_pin.sym} 2120 2860 0 1 {name=l383 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 3120 0 0 {name=MWL3N2
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 3090 0 1 {name=l384 lab=wl3_1}
C {lab_pin.sym} 20 3150 0 1 {name=l385 lab=VSS}
C {lab_pin.sym} -20 3120 0 0 {name=l386 lab=WEN}
C {lab_pin.sym} 20 3120 0 1 {name=l387 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 3120 0 0 {name=MWL3N1
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 3090 0 1 {name=l388 lab=WS1}
C {lab_pin.sym} 320 3150 0 1 {name=l389 lab=wl3_1}
C {lab_pin.sym} 280 3120 0 0 {name=l390 lab=WDAT}
C {lab_pin.sym} 320 3120 0 1 {name=l391 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 3120 0 0 {name=MWL4P1
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 3090 0 1 {name=l392 lab=VDD}
C {lab_pin.sym} 620 3150 0 1 {name=l393 lab=WS2}
C {lab_pin.sym} 580 3120 0 0 {name=l394 lab=WDATB}
C {lab_pin.sym} 620 3120 0 1 {name=l395 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 3120 0 0 {name=MWL4P2
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 3090 0 1 {name=l396 lab=VDD}
C {lab_pin.sym} 920 3150 0 1 {name=l397 lab=WS2}
C {lab_pin.sym} 880 3120 0 0 {name=l398 lab=WEN}
C {lab_pin.sym} 920 3120 0 1 {name=l399 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3120 0 0 {name=MWL4N2
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 3090 0 1 {name=l400 lab=wl4_1}
C {lab_pin.sym} 1220 3150 0 1 {name=l401 lab=VSS}
C {lab_pin.sym} 1180 3120 0 0 {name=l402 lab=WEN}
C {lab_pin.sym} 1220 3120 0 1 {name=l403 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3120 0 0 {name=MWL4N1
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 3090 0 1 {name=l404 lab=WS2}
C {lab_pin.sym} 1520 3150 0 1 {name=l405 lab=wl4_1}
C {lab_pin.sym} 1480 3120 0 0 {name=l406 lab=WDATB}
C {lab_pin.sym} 1520 3120 0 1 {name=l407 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3120 0 0 {name=MWL5P1
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 3090 0 1 {name=l408 lab=VDD}
C {lab_pin.sym} 1820 3150 0 1 {name=l409 lab=WL}
C {lab_pin.sym} 1780 3120 0 0 {name=l410 lab=WS1}
C {lab_pin.sym} 1820 3120 0 1 {name=l411 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 3120 0 0 {name=MWL5P2
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 3090 0 1 {name=l412 lab=VDD}
C {lab_pin.sym} 2120 3150 0 1 {name=l413 lab=WL}
C {lab_pin.sym} 2080 3120 0 0 {name=l414 lab=WLB}
C {lab_pin.sym} 2120 3120 0 1 {name=l415 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 3380 0 0 {name=MWL5N2
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 3350 0 1 {name=l416 lab=wl5_1}
C {lab_pin.sym} 20 3410 0 1 {name=l417 lab=VSS}
C {lab_pin.sym} -20 3380 0 0 {name=l418 lab=WLB}
C {lab_pin.sym} 20 3380 0 1 {name=l419 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 3380 0 0 {name=MWL5N1
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 3350 0 1 {name=l420 lab=WL}
C {lab_pin.sym} 320 3410 0 1 {name=l421 lab=wl5_1}
C {lab_pin.sym} 280 3380 0 0 {name=l422 lab=WS1}
C {lab_pin.sym} 320 3380 0 1 {name=l423 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 3380 0 0 {name=MWL6P1
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 3350 0 1 {name=l424 lab=VDD}
C {lab_pin.sym} 620 3410 0 1 {name=l425 lab=WLB}
C {lab_pin.sym} 580 3380 0 0 {name=l426 lab=WS2}
C {lab_pin.sym} 620 3380 0 1 {name=l427 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 3380 0 0 {name=MWL6P2
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 3350 0 1 {name=l428 lab=VDD}
C {lab_pin.sym} 920 3410 0 1 {name=l429 lab=WLB}
C {lab_pin.sym} 880 3380 0 0 {name=l430 lab=WL}
C {lab_pin.sym} 920 3380 0 1 {name=l431 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3380 0 0 {name=MWL6N2
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 3350 0 1 {name=l432 lab=wl6_1}
C {lab_pin.sym} 1220 3410 0 1 {name=l433 lab=VSS}
C {lab_pin.sym} 1180 3380 0 0 {name=l434 lab=WL}
C {lab_pin.sym} 1220 3380 0 1 {name=l435 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3380 0 0 {name=MWL6N1
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 3350 0 1 {name=l436 lab=WLB}
C {lab_pin.sym} 1520 3410 0 1 {name=l437 lab=wl6_1}
C {lab_pin.sym} 1480 3380 0 0 {name=l438 lab=WS2}
C {lab_pin.sym} 1520 3380 0 1 {name=l439 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3380 0 0 {name=MWSN1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 3350 0 1 {name=l440 lab=WSET}
C {lab_pin.sym} 1820 3410 0 1 {name=l441 lab=VSS}
C {lab_pin.sym} 1780 3380 0 0 {name=l442 lab=WLB}
C {lab_pin.sym} 1820 3380 0 1 {name=l443 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3380 0 0 {name=MWSN2
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 3350 0 1 {name=l444 lab=WSET}
C {lab_pin.sym} 2120 3410 0 1 {name=l445 lab=VSS}
C {lab_pin.sym} 2080 3380 0 0 {name=l446 lab=WEN}
C {lab_pin.sym} 2120 3380 0 1 {name=l447 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 3640 0 0 {name=MWSP2
W=1.68
L=0.15
nf=1
mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 3610 0 1 {name=l448 lab=VDD}
C {lab_pin.sym} 20 3670 0 1 {name=l449 lab=ws_1}
C {lab_pin.sym} -20 3640 0 0 {name=l450 lab=WEN}
C {lab_pin.sym} 20 3640 0 1 {name=l451 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 3640 0 0 {name=MWSP1
W=1.68
L=0.15
nf=1
mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 3610 0 1 {name=l452 lab=ws_1}
C {lab_pin.sym} 320 3670 0 1 {name=l453 lab=WSET}
C {lab_pin.sym} 280 3640 0 0 {name=l454 lab=WLB}
C {lab_pin.sym} 320 3640 0 1 {name=l455 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 3640 0 0 {name=MWL1N1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 3610 0 1 {name=l456 lab=WQ}
C {lab_pin.sym} 620 3670 0 1 {name=l457 lab=VSS}
C {lab_pin.sym} 580 3640 0 0 {name=l458 lab=WCLR}
C {lab_pin.sym} 620 3640 0 1 {name=l459 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 3640 0 0 {name=MWL1N2
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 3610 0 1 {name=l460 lab=WQ}
C {lab_pin.sym} 920 3670 0 1 {name=l461 lab=VSS}
C {lab_pin.sym} 880 3640 0 0 {name=l462 lab=WQB}
C {lab_pin.sym} 920 3640 0 1 {name=l463 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3640 0 0 {name=MWL1P2
W=1.68
L=0.15
nf=1
mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 3610 0 1 {name=l464 lab=VDD}
C {lab_pin.sym} 1220 3670 0 1 {name=l465 lab=wl1_1}
C {lab_pin.sym} 1180 3640 0 0 {name=l466 lab=WQB}
C {lab_pin.sym} 1220 3640 0 1 {name=l467 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 3640 0 0 {name=MWL1P1
W=1.68
L=0.15
nf=1
mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 3610 0 1 {name=l468 lab=wl1_1}
C {lab_pin.sym} 1520 3670 0 1 {name=l469 lab=WQ}
C {lab_pin.sym} 1480 3640 0 0 {name=l470 lab=WCLR}
C {lab_pin.sym} 1520 3640 0 1 {name=l471 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3640 0 0 {name=MWL2N1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 3610 0 1 {name=l472 lab=WQB}
C {lab_pin.sym} 1820 3670 0 1 {name=l473 lab=VSS}
C {lab_pin.sym} 1780 3640 0 0 {name=l474 lab=WSET}
C {lab_pin.sym} 1820 3640 0 1 {name=l475 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3640 0 0 {name=MWL2N2
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 3610 0 1 {name=l476 lab=WQB}
C {lab_pin.sym} 2120 3670 0 1 {name=l477 lab=VSS}
C {lab_pin.sym} 2080 3640 0 0 {name=l478 lab=WQ}
C {lab_pin.sym} 2120 3640 0 1 {name=l479 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 3900 0 0 {name=MWL2P2
W=1.68
L=0.15
nf=1
mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 3870 0 1 {name=l480 lab=VDD}
C {lab_pin.sym} 20 3930 0 1 {name=l481 lab=wl2_1}
C {lab_pin.sym} -20 3900 0 0 {name=l482 lab=WQ}
C {lab_pin.sym} 20 3900 0 1 {name=l483 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 3900 0 0 {name=MWL2P1
W=1.68
L=0.15
nf=1
mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 3870 0 1 {name=l484 lab=wl2_1}
C {lab_pin.sym} 320 3930 0 1 {name=l485 lab=WQB}
C {lab_pin.sym} 280 3900 0 0 {name=l486 lab=WSET}
C {lab_pin.sym} 320 3900 0 1 {name=l487 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 3900 0 0 {name=MWOP
W=1.68
L=0.15
nf=1
mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 3870 0 1 {name=l488 lab=VDD}
C {lab_pin.sym} 620 3930 0 1 {name=l489 lab=WIDE}
C {lab_pin.sym} 580 3900 0 0 {name=l490 lab=WQB}
C {lab_pin.sym} 620 3900 0 1 {name=l491 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 3900 0 0 {name=MWON
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 3870 0 1 {name=l492 lab=WIDE}
C {lab_pin.sym} 920 3930 0 1 {name=l493 lab=VSS}
C {lab_pin.sym} 880 3900 0 0 {name=l494 lab=WQB}
C {lab_pin.sym} 920 3900 0 1 {name=l495 lab=VSS}
C {ipin.sym} -400 -300 0 0 {name=p496 lab=REF}
C {ipin.sym} -400 -280 0 0 {name=p497 lab=FB}
C {ipin.sym} -400 -260 0 0 {name=p498 lab=RST}
C {opin.sym} -400 -240 0 0 {name=p499 lab=UP}
C {opin.sym} -400 -220 0 0 {name=p500 lab=UPB}
C {opin.sym} -400 -200 0 0 {name=p501 lab=DN}
C {opin.sym} -400 -180 0 0 {name=p502 lab=DNB}
C {opin.sym} -400 -160 0 0 {name=p503 lab=WIDE}
C {ipin.sym} -400 -140 0 0 {name=p504 lab=WCLR}
C {iopin.sym} -400 -120 0 0 {name=p505 lab=VDD}
C {iopin.sym} -400 -100 0 0 {name=p506 lab=VSS}
