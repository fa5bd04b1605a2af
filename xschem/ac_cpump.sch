v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {IREF diode, one 10 uA unit, long for matching} -40 -85 0 0 0.2 0.2 {}
T {down source: base unit, 10 uA} 260 -85 0 0 0.2 0.2 {}
T {always on, matches the code switches} 560 -85 0 0 0.2 0.2 {}
T {down source: ICP0 weight, 1 units} 860 -85 0 0 0.2 0.2 {}
T {ICP0 switch, small drop} 1160 -85 0 0 0.2 0.2 {}
T {down source: ICP1 weight, 2 units} 1460 -85 0 0 0.2 0.2 {}
T {ICP1 switch, small drop} 1760 -85 0 0 0.2 0.2 {}
T {down source: ICP2 weight, 4 units} 2060 -85 0 0 0.2 0.2 {}
T {ICP2 switch, small drop} -40 175 0 0 0.2 0.2 {}
T {up reference: base unit, 10 uA} 260 175 0 0 0.2 0.2 {}
T {always on, matches the code switches} 560 175 0 0 0.2 0.2 {}
T {up reference: ICP0 weight, 1 units} 860 175 0 0 0.2 0.2 {}
T {ICP0 switch, small drop} 1160 175 0 0 0.2 0.2 {}
T {up reference: ICP1 weight, 2 units} 1460 175 0 0 0.2 0.2 {}
T {ICP1 switch, small drop} 1760 175 0 0 0.2 0.2 {}
T {up reference: ICP2 weight, 4 units} 2060 175 0 0 0.2 0.2 {}
T {ICP2 switch, small drop} -40 435 0 0 0.2 0.2 {}
T {up diode, 110 units} 260 435 0 0 0.2 0.2 {}
T {always on, matches the trim switches} 560 435 0 0 0.2 0.2 {}
T {up source, 110 units, saturated down to 0.4 V across it} 860 435 0 0 0.2 0.2 {}
T {TRIM4 complement} 1160 435 0 0 0.2 0.2 {}
T {diode trim x1, 1.4 um fingers, narrower than the mirror's 2 um} 1760 435 0 0 0.2 0.2 {}
T {on for TRIM0 and TRIM4 both low} 2060 435 0 0 0.2 0.2 {}
T {source trim decode} -40 695 0 0 0.2 0.2 {}
T {source trim x1, L 1.7 um so its share follows the reset delay} 1160 695 0 0 0.2 0.2 {}
T {on for TRIM0 with TRIM4} 1460 695 0 0 0.2 0.2 {}
T {diode trim decode} 1760 695 0 0 0.2 0.2 {}
T {diode trim x2, 1.4 um fingers, narrower than the mirror's 2 um} 1160 955 0 0 0.2 0.2 {}
T {on for TRIM1 and TRIM4 both low} 1460 955 0 0 0.2 0.2 {}
T {source trim decode} 1760 955 0 0 0.2 0.2 {}
T {source trim x2, L 1.7 um so its share follows the reset delay} 560 1215 0 0 0.2 0.2 {}
T {on for TRIM1 with TRIM4} 860 1215 0 0 0.2 0.2 {}
T {diode trim decode} 1160 1215 0 0 0.2 0.2 {}
T {diode trim x4, 1.4 um fingers, narrower than the mirror's 2 um} 560 1475 0 0 0.2 0.2 {}
T {on for TRIM2 and TRIM4 both low} 860 1475 0 0 0.2 0.2 {}
T {source trim decode} 1160 1475 0 0 0.2 0.2 {}
T {source trim x4, L 1.7 um so its share follows the reset delay} -40 1735 0 0 0.2 0.2 {}
T {on for TRIM2 with TRIM4} 260 1735 0 0 0.2 0.2 {}
T {diode trim decode} 560 1735 0 0 0.2 0.2 {}
T {diode trim x8, 1.4 um fingers, narrower than the mirror's 2 um} -40 1995 0 0 0.2 0.2 {}
T {on for TRIM3 and TRIM4 both low} 260 1995 0 0 0.2 0.2 {}
T {source trim decode} 560 1995 0 0 0.2 0.2 {}
T {source trim x8, L 1.7 um so its share follows the reset delay} 1760 1995 0 0 0.2 0.2 {}
T {on for TRIM3 with TRIM4} 2060 1995 0 0 0.2 0.2 {}
T {diode trim decode} -40 2255 0 0 0.2 0.2 {}
T {diode trim x1, on for all codes below 16} 1760 2255 0 0 0.2 0.2 {}
T {on while TRIM4 is low} 2060 2255 0 0 0.2 0.2 {}
T {PRESET complement} -40 2515 0 0 0.2 0.2 {}
T {up switch gate, off in preset} 560 2515 0 0 0.2 0.2 {}
T {up dummy gate, on in preset} 1760 2515 0 0 0.2 0.2 {}
T {down switch gate, off in preset} 560 2775 0 0 0.2 0.2 {}
T {down dummy gate, on in preset} 1760 2775 0 0 0.2 0.2 {}
T {up steering switch, small for low charge injection} 560 3035 0 0 0.2 0.2 {}
T {up dummy switch into VPRESET, same size} 860 3035 0 0 0.2 0.2 {}
T {down steering switch} 1160 3035 0 0 0.2 0.2 {}
T {down dummy switch into VPRESET} 1460 3035 0 0 0.2 0.2 {}
T {preset switch, low VT so it stays a few kOhm at ss and -40 C} 1760 3035 0 0 0.2 0.2 {}
T {preset switch, PMOS half, low VT at its minimum length} 2060 3035 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNR
W=4
L=2
nf=1
mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IREF}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IREF}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MND0
W=4
L=2
nf=1
mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=ND0}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=IREF}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MND0S
W=2
L=0.15
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=NS}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=ND0}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MND1
W=4
L=2
nf=1
mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=ND1}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=IREF}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MND1S
W=2
L=0.15
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=NS}
C {lab_pin.sym} 1220 30 0 1 {name=l18 lab=ND1}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=ICP0}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MND2
W=8
L=2
nf=2
mult=1
ad=1.16 as=2.32 pd=8.58 ps=17.16
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=ND2}
C {lab_pin.sym} 1520 30 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=IREF}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MND2S
W=4
L=0.15
nf=2
mult=1
ad=0.58 as=1.16 pd=4.58 ps=9.16
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 -30 0 1 {name=l25 lab=NS}
C {lab_pin.sym} 1820 30 0 1 {name=l26 lab=ND2}
C {lab_pin.sym} 1780 0 0 0 {name=l27 lab=ICP1}
C {lab_pin.sym} 1820 0 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MND3
W=16
L=2
nf=4
mult=1
ad=2.32 as=3.48 pd=17.16 ps=25.74
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 -30 0 1 {name=l29 lab=ND3}
C {lab_pin.sym} 2120 30 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 2080 0 0 0 {name=l31 lab=IREF}
C {lab_pin.sym} 2120 0 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MND3S
W=8
L=0.15
nf=4
mult=1
ad=1.16 as=1.74 pd=9.16 ps=13.74
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 230 0 1 {name=l33 lab=NS}
C {lab_pin.sym} 20 290 0 1 {name=l34 lab=ND3}
C {lab_pin.sym} -20 260 0 0 {name=l35 lab=ICP2}
C {lab_pin.sym} 20 260 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=MNU0
W=4
L=2
nf=1
mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 230 0 1 {name=l37 lab=NU0}
C {lab_pin.sym} 320 290 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 280 260 0 0 {name=l39 lab=IREF}
C {lab_pin.sym} 320 260 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=MNU0S
W=2
L=0.15
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 230 0 1 {name=l41 lab=PG}
C {lab_pin.sym} 620 290 0 1 {name=l42 lab=NU0}
C {lab_pin.sym} 580 260 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 620 260 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=MNU1
W=4
L=2
nf=1
mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 230 0 1 {name=l45 lab=NU1}
C {lab_pin.sym} 920 290 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 880 260 0 0 {name=l47 lab=IREF}
C {lab_pin.sym} 920 260 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=MNU1S
W=2
L=0.15
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 230 0 1 {name=l49 lab=PG}
C {lab_pin.sym} 1220 290 0 1 {name=l50 lab=NU1}
C {lab_pin.sym} 1180 260 0 0 {name=l51 lab=ICP0}
C {lab_pin.sym} 1220 260 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 260 0 0 {name=MNU2
W=8
L=2
nf=2
mult=1
ad=1.16 as=2.32 pd=8.58 ps=17.16
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 230 0 1 {name=l53 lab=NU2}
C {lab_pin.sym} 1520 290 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 1480 260 0 0 {name=l55 lab=IREF}
C {lab_pin.sym} 1520 260 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 260 0 0 {name=MNU2S
W=4
L=0.15
nf=2
mult=1
ad=0.58 as=1.16 pd=4.58 ps=9.16
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 230 0 1 {name=l57 lab=PG}
C {lab_pin.sym} 1820 290 0 1 {name=l58 lab=NU2}
C {lab_pin.sym} 1780 260 0 0 {name=l59 lab=ICP1}
C {lab_pin.sym} 1820 260 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 260 0 0 {name=MNU3
W=16
L=2
nf=4
mult=1
ad=2.32 as=3.48 pd=17.16 ps=25.74
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 230 0 1 {name=l61 lab=NU3}
C {lab_pin.sym} 2120 290 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 2080 260 0 0 {name=l63 lab=IREF}
C {lab_pin.sym} 2120 260 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MNU3S
W=8
L=0.15
nf=4
mult=1
ad=1.16 as=1.74 pd=9.16 ps=13.74
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 490 0 1 {name=l65 lab=PG}
C {lab_pin.sym} 20 550 0 1 {name=l66 lab=NU3}
C {lab_pin.sym} -20 520 0 0 {name=l67 lab=ICP2}
C {lab_pin.sym} 20 520 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 520 0 0 {name=MPD
W=220
L=2
nf=110
mult=1
ad=31.9 as=32.48 pd=251.9 ps=256.48
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 490 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 320 550 0 1 {name=l70 lab=PD0}
C {lab_pin.sym} 280 520 0 0 {name=l71 lab=PG}
C {lab_pin.sym} 320 520 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 520 0 0 {name=MPDS
W=4
L=0.15
nf=1
mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 490 0 1 {name=l73 lab=PD0}
C {lab_pin.sym} 620 550 0 1 {name=l74 lab=PG}
C {lab_pin.sym} 580 520 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 620 520 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 520 0 0 {name=MPO
W=220
L=2
nf=110
mult=1
ad=31.9 as=32.48 pd=251.9 ps=256.48
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 490 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 920 550 0 1 {name=l78 lab=PS}
C {lab_pin.sym} 880 520 0 0 {name=l79 lab=PG}
C {lab_pin.sym} 920 520 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 520 0 0 {name=MTI4P
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 490 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1220 550 0 1 {name=l82 lab=TB4}
C {lab_pin.sym} 1180 520 0 0 {name=l83 lab=TRIM4}
C {lab_pin.sym} 1220 520 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 520 0 0 {name=MTI4N
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 490 0 1 {name=l85 lab=TB4}
C {lab_pin.sym} 1520 550 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 1480 520 0 0 {name=l87 lab=TRIM4}
C {lab_pin.sym} 1520 520 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 520 0 0 {name=MPT0
W=1.4
L=2
nf=1
mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 490 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1820 550 0 1 {name=l90 lab=PT0}
C {lab_pin.sym} 1780 520 0 0 {name=l91 lab=PG}
C {lab_pin.sym} 1820 520 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 520 0 0 {name=MPT0S
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 490 0 1 {name=l93 lab=PT0}
C {lab_pin.sym} 2120 550 0 1 {name=l94 lab=PG}
C {lab_pin.sym} 2080 520 0 0 {name=l95 lab=GU0}
C {lab_pin.sym} 2120 520 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=MDT0P1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 750 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 20 810 0 1 {name=l98 lab=GT0}
C {lab_pin.sym} -20 780 0 0 {name=l99 lab=TRIM0}
C {lab_pin.sym} 20 780 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 780 0 0 {name=MDT0P2
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 750 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 320 810 0 1 {name=l102 lab=GT0}
C {lab_pin.sym} 280 780 0 0 {name=l103 lab=TRIM4}
C {lab_pin.sym} 320 780 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 780 0 0 {name=MDT0N2
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 750 0 1 {name=l105 lab=dt0_1}
C {lab_pin.sym} 620 810 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 580 780 0 0 {name=l107 lab=TRIM4}
C {lab_pin.sym} 620 780 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 780 0 0 {name=MDT0N1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 750 0 1 {name=l109 lab=GT0}
C {lab_pin.sym} 920 810 0 1 {name=l110 lab=dt0_1}
C {lab_pin.sym} 880 780 0 0 {name=l111 lab=TRIM0}
C {lab_pin.sym} 920 780 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 780 0 0 {name=MPU0
W=0.95
L=1.7
nf=1
mult=1
ad=0.2755 as=0.2755 pd=2.48 ps=2.48
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 750 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 1220 810 0 1 {name=l114 lab=PU0}
C {lab_pin.sym} 1180 780 0 0 {name=l115 lab=PG}
C {lab_pin.sym} 1220 780 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 780 0 0 {name=MPU0S
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 750 0 1 {name=l117 lab=PU0}
C {lab_pin.sym} 1520 810 0 1 {name=l118 lab=PS}
C {lab_pin.sym} 1480 780 0 0 {name=l119 lab=GT0}
C {lab_pin.sym} 1520 780 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 780 0 0 {name=MDU0N1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 750 0 1 {name=l121 lab=GUN0}
C {lab_pin.sym} 1820 810 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 1780 780 0 0 {name=l123 lab=TRIM0}
C {lab_pin.sym} 1820 780 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 780 0 0 {name=MDU0N2
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 750 0 1 {name=l125 lab=GUN0}
C {lab_pin.sym} 2120 810 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 2080 780 0 0 {name=l127 lab=TRIM4}
C {lab_pin.sym} 2120 780 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=MDU0P2
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1010 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 20 1070 0 1 {name=l130 lab=du0_1}
C {lab_pin.sym} -20 1040 0 0 {name=l131 lab=TRIM4}
C {lab_pin.sym} 20 1040 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 1040 0 0 {name=MDU0P1
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 1010 0 1 {name=l133 lab=du0_1}
C {lab_pin.sym} 320 1070 0 1 {name=l134 lab=GUN0}
C {lab_pin.sym} 280 1040 0 0 {name=l135 lab=TRIM0}
C {lab_pin.sym} 320 1040 0 1 {name=l136 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 1040 0 0 {name=MDV0P
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 1010 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 620 1070 0 1 {name=l138 lab=GU0}
C {lab_pin.sym} 580 1040 0 0 {name=l139 lab=GUN0}
C {lab_pin.sym} 620 1040 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 1040 0 0 {name=MDV0N
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 1010 0 1 {name=l141 lab=GU0}
C {lab_pin.sym} 920 1070 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 880 1040 0 0 {name=l143 lab=GUN0}
C {lab_pin.sym} 920 1040 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1040 0 0 {name=MPT1
W=2.8
L=2
nf=2
mult=1
ad=0.406 as=0.812 pd=3.38 ps=6.76
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 1010 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 1220 1070 0 1 {name=l146 lab=PT1}
C {lab_pin.sym} 1180 1040 0 0 {name=l147 lab=PG}
C {lab_pin.sym} 1220 1040 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1040 0 0 {name=MPT1S
W=2
L=0.15
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 1010 0 1 {name=l149 lab=PT1}
C {lab_pin.sym} 1520 1070 0 1 {name=l150 lab=PG}
C {lab_pin.sym} 1480 1040 0 0 {name=l151 lab=GU1}
C {lab_pin.sym} 1520 1040 0 1 {name=l152 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1040 0 0 {name=MDT1P1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 1010 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 1820 1070 0 1 {name=l154 lab=GT1}
C {lab_pin.sym} 1780 1040 0 0 {name=l155 lab=TRIM1}
C {lab_pin.sym} 1820 1040 0 1 {name=l156 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1040 0 0 {name=MDT1P2
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 1010 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} 2120 1070 0 1 {name=l158 lab=GT1}
C {lab_pin.sym} 2080 1040 0 0 {name=l159 lab=TRIM4}
C {lab_pin.sym} 2120 1040 0 1 {name=l160 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MDT1N2
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1270 0 1 {name=l161 lab=dt1_1}
C {lab_pin.sym} 20 1330 0 1 {name=l162 lab=VSS}
C {lab_pin.sym} -20 1300 0 0 {name=l163 lab=TRIM4}
C {lab_pin.sym} 20 1300 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1300 0 0 {name=MDT1N1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 1270 0 1 {name=l165 lab=GT1}
C {lab_pin.sym} 320 1330 0 1 {name=l166 lab=dt1_1}
C {lab_pin.sym} 280 1300 0 0 {name=l167 lab=TRIM1}
C {lab_pin.sym} 320 1300 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 1300 0 0 {name=MPU1
W=1.9
L=1.7
nf=2
mult=1
ad=0.2755 as=0.551 pd=2.48 ps=4.96
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 1270 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 620 1330 0 1 {name=l170 lab=PU1}
C {lab_pin.sym} 580 1300 0 0 {name=l171 lab=PG}
C {lab_pin.sym} 620 1300 0 1 {name=l172 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 1300 0 0 {name=MPU1S
W=2
L=0.15
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 1270 0 1 {name=l173 lab=PU1}
C {lab_pin.sym} 920 1330 0 1 {name=l174 lab=PS}
C {lab_pin.sym} 880 1300 0 0 {name=l175 lab=GT1}
C {lab_pin.sym} 920 1300 0 1 {name=l176 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=MDU1N1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 1270 0 1 {name=l177 lab=GUN1}
C {lab_pin.sym} 1220 1330 0 1 {name=l178 lab=VSS}
C {lab_pin.sym} 1180 1300 0 0 {name=l179 lab=TRIM1}
C {lab_pin.sym} 1220 1300 0 1 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1300 0 0 {name=MDU1N2
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 1270 0 1 {name=l181 lab=GUN1}
C {lab_pin.sym} 1520 1330 0 1 {name=l182 lab=VSS}
C {lab_pin.sym} 1480 1300 0 0 {name=l183 lab=TRIM4}
C {lab_pin.sym} 1520 1300 0 1 {name=l184 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1300 0 0 {name=MDU1P2
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 1270 0 1 {name=l185 lab=VDD}
C {lab_pin.sym} 1820 1330 0 1 {name=l186 lab=du1_1}
C {lab_pin.sym} 1780 1300 0 0 {name=l187 lab=TRIM4}
C {lab_pin.sym} 1820 1300 0 1 {name=l188 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1300 0 0 {name=MDU1P1
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 1270 0 1 {name=l189 lab=du1_1}
C {lab_pin.sym} 2120 1330 0 1 {name=l190 lab=GUN1}
C {lab_pin.sym} 2080 1300 0 0 {name=l191 lab=TRIM1}
C {lab_pin.sym} 2120 1300 0 1 {name=l192 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=MDV1P
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1530 0 1 {name=l193 lab=VDD}
C {lab_pin.sym} 20 1590 0 1 {name=l194 lab=GU1}
C {lab_pin.sym} -20 1560 0 0 {name=l195 lab=GUN1}
C {lab_pin.sym} 20 1560 0 1 {name=l196 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 1560 0 0 {name=MDV1N
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 1530 0 1 {name=l197 lab=GU1}
C {lab_pin.sym} 320 1590 0 1 {name=l198 lab=VSS}
C {lab_pin.sym} 280 1560 0 0 {name=l199 lab=GUN1}
C {lab_pin.sym} 320 1560 0 1 {name=l200 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 1560 0 0 {name=MPT2
W=5.6
L=2
nf=4
mult=1
ad=0.812 as=1.218 pd=6.76 ps=10.14
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 1530 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 620 1590 0 1 {name=l202 lab=PT2}
C {lab_pin.sym} 580 1560 0 0 {name=l203 lab=PG}
C {lab_pin.sym} 620 1560 0 1 {name=l204 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 1560 0 0 {name=MPT2S
W=4
L=0.15
nf=1
mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 1530 0 1 {name=l205 lab=PT2}
C {lab_pin.sym} 920 1590 0 1 {name=l206 lab=PG}
C {lab_pin.sym} 880 1560 0 0 {name=l207 lab=GU2}
C {lab_pin.sym} 920 1560 0 1 {name=l208 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1560 0 0 {name=MDT2P1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 1530 0 1 {name=l209 lab=VDD}
C {lab_pin.sym} 1220 1590 0 1 {name=l210 lab=GT2}
C {lab_pin.sym} 1180 1560 0 0 {name=l211 lab=TRIM2}
C {lab_pin.sym} 1220 1560 0 1 {name=l212 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1560 0 0 {name=MDT2P2
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 1530 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 1520 1590 0 1 {name=l214 lab=GT2}
C {lab_pin.sym} 1480 1560 0 0 {name=l215 lab=TRIM4}
C {lab_pin.sym} 1520 1560 0 1 {name=l216 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1560 0 0 {name=MDT2N2
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 1530 0 1 {name=l217 lab=dt2_1}
C {lab_pin.sym} 1820 1590 0 1 {name=l218 lab=VSS}
C {lab_pin.sym} 1780 1560 0 0 {name=l219 lab=TRIM4}
C {lab_pin.sym} 1820 1560 0 1 {name=l220 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1560 0 0 {name=MDT2N1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 1530 0 1 {name=l221 lab=GT2}
C {lab_pin.sym} 2120 1590 0 1 {name=l222 lab=dt2_1}
C {lab_pin.sym} 2080 1560 0 0 {name=l223 lab=TRIM2}
C {lab_pin.sym} 2120 1560 0 1 {name=l224 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1820 0 0 {name=MPU2
W=3.8
L=1.7
nf=4
mult=1
ad=0.551 as=0.8265 pd=4.96 ps=7.44
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1790 0 1 {name=l225 lab=VDD}
C {lab_pin.sym} 20 1850 0 1 {name=l226 lab=PU2}
C {lab_pin.sym} -20 1820 0 0 {name=l227 lab=PG}
C {lab_pin.sym} 20 1820 0 1 {name=l228 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 1820 0 0 {name=MPU2S
W=4
L=0.15
nf=1
mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 1790 0 1 {name=l229 lab=PU2}
C {lab_pin.sym} 320 1850 0 1 {name=l230 lab=PS}
C {lab_pin.sym} 280 1820 0 0 {name=l231 lab=GT2}
C {lab_pin.sym} 320 1820 0 1 {name=l232 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1820 0 0 {name=MDU2N1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 1790 0 1 {name=l233 lab=GUN2}
C {lab_pin.sym} 620 1850 0 1 {name=l234 lab=VSS}
C {lab_pin.sym} 580 1820 0 0 {name=l235 lab=TRIM2}
C {lab_pin.sym} 620 1820 0 1 {name=l236 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1820 0 0 {name=MDU2N2
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 1790 0 1 {name=l237 lab=GUN2}
C {lab_pin.sym} 920 1850 0 1 {name=l238 lab=VSS}
C {lab_pin.sym} 880 1820 0 0 {name=l239 lab=TRIM4}
C {lab_pin.sym} 920 1820 0 1 {name=l240 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1820 0 0 {name=MDU2P2
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 1790 0 1 {name=l241 lab=VDD}
C {lab_pin.sym} 1220 1850 0 1 {name=l242 lab=du2_1}
C {lab_pin.sym} 1180 1820 0 0 {name=l243 lab=TRIM4}
C {lab_pin.sym} 1220 1820 0 1 {name=l244 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1820 0 0 {name=MDU2P1
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 1790 0 1 {name=l245 lab=du2_1}
C {lab_pin.sym} 1520 1850 0 1 {name=l246 lab=GUN2}
C {lab_pin.sym} 1480 1820 0 0 {name=l247 lab=TRIM2}
C {lab_pin.sym} 1520 1820 0 1 {name=l248 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1820 0 0 {name=MDV2P
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 1790 0 1 {name=l249 lab=VDD}
C {lab_pin.sym} 1820 1850 0 1 {name=l250 lab=GU2}
C {lab_pin.sym} 1780 1820 0 0 {name=l251 lab=GUN2}
C {lab_pin.sym} 1820 1820 0 1 {name=l252 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1820 0 0 {name=MDV2N
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 1790 0 1 {name=l253 lab=GU2}
C {lab_pin.sym} 2120 1850 0 1 {name=l254 lab=VSS}
C {lab_pin.sym} 2080 1820 0 0 {name=l255 lab=GUN2}
C {lab_pin.sym} 2120 1820 0 1 {name=l256 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2080 0 0 {name=MPT3
W=11.2
L=2
nf=8
mult=1
ad=1.624 as=2.03 pd=13.52 ps=16.9
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 2050 0 1 {name=l257 lab=VDD}
C {lab_pin.sym} 20 2110 0 1 {name=l258 lab=PT3}
C {lab_pin.sym} -20 2080 0 0 {name=l259 lab=PG}
C {lab_pin.sym} 20 2080 0 1 {name=l260 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 2080 0 0 {name=MPT3S
W=8
L=0.15
nf=1
mult=1
ad=2.32 as=2.32 pd=16.58 ps=16.58
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 2050 0 1 {name=l261 lab=PT3}
C {lab_pin.sym} 320 2110 0 1 {name=l262 lab=PG}
C {lab_pin.sym} 280 2080 0 0 {name=l263 lab=GU3}
C {lab_pin.sym} 320 2080 0 1 {name=l264 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 2080 0 0 {name=MDT3P1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 2050 0 1 {name=l265 lab=VDD}
C {lab_pin.sym} 620 2110 0 1 {name=l266 lab=GT3}
C {lab_pin.sym} 580 2080 0 0 {name=l267 lab=TRIM3}
C {lab_pin.sym} 620 2080 0 1 {name=l268 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 2080 0 0 {name=MDT3P2
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 2050 0 1 {name=l269 lab=VDD}
C {lab_pin.sym} 920 2110 0 1 {name=l270 lab=GT3}
C {lab_pin.sym} 880 2080 0 0 {name=l271 lab=TRIM4}
C {lab_pin.sym} 920 2080 0 1 {name=l272 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2080 0 0 {name=MDT3N2
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 2050 0 1 {name=l273 lab=dt3_1}
C {lab_pin.sym} 1220 2110 0 1 {name=l274 lab=VSS}
C {lab_pin.sym} 1180 2080 0 0 {name=l275 lab=TRIM4}
C {lab_pin.sym} 1220 2080 0 1 {name=l276 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2080 0 0 {name=MDT3N1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 2050 0 1 {name=l277 lab=GT3}
C {lab_pin.sym} 1520 2110 0 1 {name=l278 lab=dt3_1}
C {lab_pin.sym} 1480 2080 0 0 {name=l279 lab=TRIM3}
C {lab_pin.sym} 1520 2080 0 1 {name=l280 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2080 0 0 {name=MPU3
W=7.6
L=1.7
nf=8
mult=1
ad=1.102 as=1.3775 pd=9.92 ps=12.4
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 2050 0 1 {name=l281 lab=VDD}
C {lab_pin.sym} 1820 2110 0 1 {name=l282 lab=PU3}
C {lab_pin.sym} 1780 2080 0 0 {name=l283 lab=PG}
C {lab_pin.sym} 1820 2080 0 1 {name=l284 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2080 0 0 {name=MPU3S
W=8
L=0.15
nf=1
mult=1
ad=2.32 as=2.32 pd=16.58 ps=16.58
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 2050 0 1 {name=l285 lab=PU3}
C {lab_pin.sym} 2120 2110 0 1 {name=l286 lab=PS}
C {lab_pin.sym} 2080 2080 0 0 {name=l287 lab=GT3}
C {lab_pin.sym} 2120 2080 0 1 {name=l288 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 2340 0 0 {name=MDU3N1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 2310 0 1 {name=l289 lab=GUN3}
C {lab_pin.sym} 20 2370 0 1 {name=l290 lab=VSS}
C {lab_pin.sym} -20 2340 0 0 {name=l291 lab=TRIM3}
C {lab_pin.sym} 20 2340 0 1 {name=l292 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 2340 0 0 {name=MDU3N2
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 2310 0 1 {name=l293 lab=GUN3}
C {lab_pin.sym} 320 2370 0 1 {name=l294 lab=VSS}
C {lab_pin.sym} 280 2340 0 0 {name=l295 lab=TRIM4}
C {lab_pin.sym} 320 2340 0 1 {name=l296 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 2340 0 0 {name=MDU3P2
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 2310 0 1 {name=l297 lab=VDD}
C {lab_pin.sym} 620 2370 0 1 {name=l298 lab=du3_1}
C {lab_pin.sym} 580 2340 0 0 {name=l299 lab=TRIM4}
C {lab_pin.sym} 620 2340 0 1 {name=l300 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 2340 0 0 {name=MDU3P1
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 2310 0 1 {name=l301 lab=du3_1}
C {lab_pin.sym} 920 2370 0 1 {name=l302 lab=GUN3}
C {lab_pin.sym} 880 2340 0 0 {name=l303 lab=TRIM3}
C {lab_pin.sym} 920 2340 0 1 {name=l304 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2340 0 0 {name=MDV3P
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 2310 0 1 {name=l305 lab=VDD}
C {lab_pin.sym} 1220 2370 0 1 {name=l306 lab=GU3}
C {lab_pin.sym} 1180 2340 0 0 {name=l307 lab=GUN3}
C {lab_pin.sym} 1220 2340 0 1 {name=l308 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2340 0 0 {name=MDV3N
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 2310 0 1 {name=l309 lab=GU3}
C {lab_pin.sym} 1520 2370 0 1 {name=l310 lab=VSS}
C {lab_pin.sym} 1480 2340 0 0 {name=l311 lab=GUN3}
C {lab_pin.sym} 1520 2340 0 1 {name=l312 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2340 0 0 {name=MPT4
W=1.4
L=2
nf=1
mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 2310 0 1 {name=l313 lab=VDD}
C {lab_pin.sym} 1820 2370 0 1 {name=l314 lab=PT4}
C {lab_pin.sym} 1780 2340 0 0 {name=l315 lab=PG}
C {lab_pin.sym} 1820 2340 0 1 {name=l316 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2340 0 0 {name=MPT4S
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 2310 0 1 {name=l317 lab=PT4}
C {lab_pin.sym} 2120 2370 0 1 {name=l318 lab=PG}
C {lab_pin.sym} 2080 2340 0 0 {name=l319 lab=TRIM4}
C {lab_pin.sym} 2120 2340 0 1 {name=l320 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 2600 0 0 {name=MPIP
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 2570 0 1 {name=l321 lab=VDD}
C {lab_pin.sym} 20 2630 0 1 {name=l322 lab=PB}
C {lab_pin.sym} -20 2600 0 0 {name=l323 lab=PRESET}
C {lab_pin.sym} 20 2600 0 1 {name=l324 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 2600 0 0 {name=MPIN
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 2570 0 1 {name=l325 lab=PB}
C {lab_pin.sym} 320 2630 0 1 {name=l326 lab=VSS}
C {lab_pin.sym} 280 2600 0 0 {name=l327 lab=PRESET}
C {lab_pin.sym} 320 2600 0 1 {name=l328 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 2600 0 0 {name=MGUOP1
W=1.68
L=0.15
nf=1
mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 2570 0 1 {name=l329 lab=VDD}
C {lab_pin.sym} 620 2630 0 1 {name=l330 lab=GUO}
C {lab_pin.sym} 580 2600 0 0 {name=l331 lab=UP}
C {lab_pin.sym} 620 2600 0 1 {name=l332 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 2600 0 0 {name=MGUOP2
W=1.68
L=0.15
nf=1
mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 2570 0 1 {name=l333 lab=VDD}
C {lab_pin.sym} 920 2630 0 1 {name=l334 lab=GUO}
C {lab_pin.sym} 880 2600 0 0 {name=l335 lab=PB}
C {lab_pin.sym} 920 2600 0 1 {name=l336 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2600 0 0 {name=MGUON2
W=1.26
L=0.15
nf=1
mult=1
ad=0.3654 as=0.3654 pd=3.1 ps=3.1
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 2570 0 1 {name=l337 lab=guo_1}
C {lab_pin.sym} 1220 2630 0 1 {name=l338 lab=VSS}
C {lab_pin.sym} 1180 2600 0 0 {name=l339 lab=PB}
C {lab_pin.sym} 1220 2600 0 1 {name=l340 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2600 0 0 {name=MGUON1
W=1.26
L=0.15
nf=1
mult=1
ad=0.3654 as=0.3654 pd=3.1 ps=3.1
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 2570 0 1 {name=l341 lab=GUO}
C {lab_pin.sym} 1520 2630 0 1 {name=l342 lab=guo_1}
C {lab_pin.sym} 1480 2600 0 0 {name=l343 lab=UP}
C {lab_pin.sym} 1520 2600 0 1 {name=l344 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2600 0 0 {name=MGUDN1
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 2570 0 1 {name=l345 lab=GUD}
C {lab_pin.sym} 1820 2630 0 1 {name=l346 lab=VSS}
C {lab_pin.sym} 1780 2600 0 0 {name=l347 lab=UPB}
C {lab_pin.sym} 1820 2600 0 1 {name=l348 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2600 0 0 {name=MGUDN2
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 2570 0 1 {name=l349 lab=GUD}
C {lab_pin.sym} 2120 2630 0 1 {name=l350 lab=VSS}
C {lab_pin.sym} 2080 2600 0 0 {name=l351 lab=PRESET}
C {lab_pin.sym} 2120 2600 0 1 {name=l352 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2860 0 0 {name=MGUDP2
W=2.52
L=0.15
nf=1
mult=1
ad=0.7308 as=0.7308 pd=5.62 ps=5.62
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 2830 0 1 {name=l353 lab=VDD}
C {lab_pin.sym} 20 2890 0 1 {name=l354 lab=gud_1}
C {lab_pin.sym} -20 2860 0 0 {name=l355 lab=PRESET}
C {lab_pin.sym} 20 2860 0 1 {name=l356 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 2860 0 0 {name=MGUDP1
W=2.52
L=0.15
nf=1
mult=1
ad=0.7308 as=0.7308 pd=5.62 ps=5.62
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 2830 0 1 {name=l357 lab=gud_1}
C {lab_pin.sym} 320 2890 0 1 {name=l358 lab=GUD}
C {lab_pin.sym} 280 2860 0 0 {name=l359 lab=UPB}
C {lab_pin.sym} 320 2860 0 1 {name=l360 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 2860 0 0 {name=MGDON1
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 2830 0 1 {name=l361 lab=GDO}
C {lab_pin.sym} 620 2890 0 1 {name=l362 lab=VSS}
C {lab_pin.sym} 580 2860 0 0 {name=l363 lab=DNB}
C {lab_pin.sym} 620 2860 0 1 {name=l364 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 2860 0 0 {name=MGDON2
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 2830 0 1 {name=l365 lab=GDO}
C {lab_pin.sym} 920 2890 0 1 {name=l366 lab=VSS}
C {lab_pin.sym} 880 2860 0 0 {name=l367 lab=PRESET}
C {lab_pin.sym} 920 2860 0 1 {name=l368 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2860 0 0 {name=MGDOP2
W=2.52
L=0.15
nf=1
mult=1
ad=0.7308 as=0.7308 pd=5.62 ps=5.62
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 2830 0 1 {name=l369 lab=VDD}
C {lab_pin.sym} 1220 2890 0 1 {name=l370 lab=gdo_1}
C {lab_pin.sym} 1180 2860 0 0 {name=l371 lab=PRESET}
C {lab_pin.sym} 1220 2860 0 1 {name=l372 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2860 0 0 {name=MGDOP1
W=2.52
L=0.15
nf=1
mult=1
ad=0.7308 as=0.7308 pd=5.62 ps=5.62
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 2830 0 1 {name=l373 lab=gdo_1}
C {lab_pin.sym} 1520 2890 0 1 {name=l374 lab=GDO}
C {lab_pin.sym} 1480 2860 0 0 {name=l375 lab=DNB}
C {lab_pin.sym} 1520 2860 0 1 {name=l376 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2860 0 0 {name=MGDDP1
W=1.68
L=0.15
nf=1
mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 2830 0 1 {name=l377 lab=VDD}
C {lab_pin.sym} 1820 2890 0 1 {name=l378 lab=GDD}
C {lab_pin.sym} 1780 2860 0 0 {name=l379 lab=DN}
C {lab_pin.sym} 1820 2860 0 1 {name=l380 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2860 0 0 {name=MGDDP2
W=1.68
L=0.15
nf=1
mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 2830 0 1 {name=l381 lab=VDD}
C {lab_pin.sym} 2120 2890 0 1 {name=l382 lab=GDD}
C {lab_pin.sym} 2080 2860 0 0 {name=l383 lab=PB}
C {lab_pin.sym} 2120 2860 0 1 {name=l384 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 3120 0 0 {name=MGDDN2
W=1.26
L=0.15
nf=1
mult=1
ad=0.3654 as=0.3654 pd=3.1 ps=3.1
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 3090 0 1 {name=l385 lab=gdd_1}
C {lab_pin.sym} 20 3150 0 1 {name=l386 lab=VSS}
C {lab_pin.sym} -20 3120 0 0 {name=l387 lab=PB}
C {lab_pin.sym} 20 3120 0 1 {name=l388 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 3120 0 0 {name=MGDDN1
W=1.26
L=0.15
nf=1
mult=1
ad=0.3654 as=0.3654 pd=3.1 ps=3.1
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 3090 0 1 {name=l389 lab=GDD}
C {lab_pin.sym} 320 3150 0 1 {name=l390 lab=gdd_1}
C {lab_pin.sym} 280 3120 0 0 {name=l391 lab=DN}
C {lab_pin.sym} 320 3120 0 1 {name=l392 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 3120 0 0 {name=MSUO
W=2
L=0.15
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 3090 0 1 {name=l393 lab=PS}
C {lab_pin.sym} 620 3150 0 1 {name=l394 lab=VCTRL}
C {lab_pin.sym} 580 3120 0 0 {name=l395 lab=GUO}
C {lab_pin.sym} 620 3120 0 1 {name=l396 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 3120 0 0 {name=MSUD
W=2
L=0.15
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 3090 0 1 {name=l397 lab=PS}
C {lab_pin.sym} 920 3150 0 1 {name=l398 lab=VDUM}
C {lab_pin.sym} 880 3120 0 0 {name=l399 lab=GUD}
C {lab_pin.sym} 920 3120 0 1 {name=l400 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3120 0 0 {name=MSDO
W=1
L=0.15
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 3090 0 1 {name=l401 lab=VCTRL}
C {lab_pin.sym} 1220 3150 0 1 {name=l402 lab=NS}
C {lab_pin.sym} 1180 3120 0 0 {name=l403 lab=GDO}
C {lab_pin.sym} 1220 3120 0 1 {name=l404 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3120 0 0 {name=MSDD
W=1
L=0.15
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 3090 0 1 {name=l405 lab=VDUM}
C {lab_pin.sym} 1520 3150 0 1 {name=l406 lab=NS}
C {lab_pin.sym} 1480 3120 0 0 {name=l407 lab=GDD}
C {lab_pin.sym} 1520 3120 0 1 {name=l408 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 3120 0 0 {name=MRPN
W=4
L=0.15
nf=1
mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0 nrs=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1820 3090 0 1 {name=l409 lab=VCTRL}
C {lab_pin.sym} 1820 3150 0 1 {name=l410 lab=VPRESET}
C {lab_pin.sym} 1780 3120 0 0 {name=l411 lab=PRESET}
C {lab_pin.sym} 1820 3120 0 1 {name=l412 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 3120 0 0 {name=MRPP
W=8
L=0.35
nf=2
mult=1
ad=1.16 as=2.32 pd=8.58 ps=17.16
nrd=0 nrs=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2120 3090 0 1 {name=l413 lab=VPRESET}
C {lab_pin.sym} 2120 3150 0 1 {name=l414 lab=VCTRL}
C {lab_pin.sym} 2080 3120 0 0 {name=l415 lab=PB}
C {lab_pin.sym} 2120 3120 0 1 {name=l416 lab=VDD}
T {dummy buffer tail, 120 uA} -40 3295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3380 0 0 {name=MBT
W=48
L=2
nf=12
mult=1
ad=6.96 as=8.12 pd=51.48 ps=60.06
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 3350 0 1 {name=l436 lab=TAIL}
C {lab_pin.sym} 20 3410 0 1 {name=l437 lab=VSS}
C {lab_pin.sym} -20 3380 0 0 {name=l438 lab=IREF}
C {lab_pin.sym} 20 3380 0 1 {name=l439 lab=VSS}
T {buffer input, VCTRL} 260 3295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 3380 0 0 {name=MB1
W=16
L=0.5
nf=4
mult=1
ad=2.32 as=3.48 pd=17.16 ps=25.74
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 3350 0 1 {name=l440 lab=BD}
C {lab_pin.sym} 320 3410 0 1 {name=l441 lab=TAIL}
C {lab_pin.sym} 280 3380 0 0 {name=l442 lab=VCTRL}
C {lab_pin.sym} 320 3380 0 1 {name=l443 lab=VSS}
T {buffer feedback, output tied back} 560 3295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 3380 0 0 {name=MB2
W=16
L=0.5
nf=4
mult=1
ad=2.32 as=3.48 pd=17.16 ps=25.74
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 3350 0 1 {name=l444 lab=VDUM}
C {lab_pin.sym} 620 3410 0 1 {name=l445 lab=TAIL}
C {lab_pin.sym} 580 3380 0 0 {name=l446 lab=VDUM}
C {lab_pin.sym} 620 3380 0 1 {name=l447 lab=VSS}
T {buffer mirror} 860 3295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 3380 0 0 {name=MB3
W=16
L=0.5
nf=4
mult=1
ad=2.32 as=3.48 pd=17.16 ps=25.74
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 3350 0 1 {name=l448 lab=VDD}
C {lab_pin.sym} 920 3410 0 1 {name=l449 lab=BD}
C {lab_pin.sym} 880 3380 0 0 {name=l450 lab=BD}
C {lab_pin.sym} 920 3380 0 1 {name=l451 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3380 0 0 {name=MB4
W=16
L=0.5
nf=4
mult=1
ad=2.32 as=3.48 pd=17.16 ps=25.74
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 3350 0 1 {name=l452 lab=VDD}
C {lab_pin.sym} 1220 3410 0 1 {name=l453 lab=VDUM}
C {lab_pin.sym} 1180 3380 0 0 {name=l454 lab=BD}
C {lab_pin.sym} 1220 3380 0 1 {name=l455 lab=VDD}
T {holds VDUM through the pulses} 1460 3295 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 3380 0 0 {name=CB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 3350 0 1 {name=l456 lab=VDUM}
C {lab_pin.sym} 1500 3410 0 1 {name=l457 lab=VSS}
C {ipin.sym} -400 -300 0 0 {name=p417 lab=UP}
C {ipin.sym} -400 -280 0 0 {name=p418 lab=UPB}
C {ipin.sym} -400 -260 0 0 {name=p419 lab=DN}
C {ipin.sym} -400 -240 0 0 {name=p420 lab=DNB}
C {ipin.sym} -400 -220 0 0 {name=p421 lab=ICP2}
C {ipin.sym} -400 -200 0 0 {name=p422 lab=ICP1}
C {ipin.sym} -400 -180 0 0 {name=p423 lab=ICP0}
C {ipin.sym} -400 -160 0 0 {name=p424 lab=TRIM4}
C {ipin.sym} -400 -140 0 0 {name=p425 lab=TRIM3}
C {ipin.sym} -400 -120 0 0 {name=p426 lab=TRIM2}
C {ipin.sym} -400 -100 0 0 {name=p427 lab=TRIM1}
C {ipin.sym} -400 -80 0 0 {name=p428 lab=TRIM0}
C {ipin.sym} -400 -60 0 0 {name=p429 lab=PRESET}
C {iopin.sym} -400 -40 0 0 {name=p430 lab=IREF}
C {iopin.sym} -400 -20 0 0 {name=p431 lab=VPRESET}
C {iopin.sym} -400 0 0 0 {name=p432 lab=VCTRL}
C {iopin.sym} -400 20 0 0 {name=p433 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p434 lab=VSS}
