v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ties SELB0 low, segment 0 is always on} 285 110 0 0 0.15 0.15 {}
T {NOR3, static bits} 525 -210 0 0 0.15 0.15 {}
T {NOR2} 765 -130 0 0 0.15 0.15 {}
T {AOI21} 1005 -130 0 0 0.15 0.15 {}
T {inverter} 1245 -50 0 0 0.15 0.15 {}
T {OAI21} 1485 -50 0 0 0.15 0.15 {}
T {NAND2} 1725 -50 0 0 0.15 0.15 {}
T {NAND3} 1965 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 120 0 0 {name=MN0
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 260 90 0 1 {name=l1 lab=SELB0}
C {lab_pin.sym} 260 150 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 220 120 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 260 120 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 -200 0 0 {name=MP10
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 500 -230 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 500 -170 0 1 {name=l6 lab=N1A}
C {lab_pin.sym} 460 -200 0 0 {name=l7 lab=BAND0}
C {lab_pin.sym} 500 -200 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 480 -120 0 0 {name=MP11
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 500 -150 0 1 {name=l9 lab=N1A}
C {lab_pin.sym} 500 -90 0 1 {name=l10 lab=N1B}
C {lab_pin.sym} 460 -120 0 0 {name=l11 lab=BAND1}
C {lab_pin.sym} 500 -120 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 480 -40 0 0 {name=MP12
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 500 -70 0 1 {name=l13 lab=N1B}
C {lab_pin.sym} 500 -10 0 1 {name=l14 lab=SELB1}
C {lab_pin.sym} 460 -40 0 0 {name=l15 lab=BAND2}
C {lab_pin.sym} 500 -40 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 480 120 0 0 {name=MN10
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 500 90 0 1 {name=l17 lab=SELB1}
C {lab_pin.sym} 500 150 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 460 120 0 0 {name=l19 lab=BAND0}
C {lab_pin.sym} 500 120 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 120 0 0 {name=MN11
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 90 0 1 {name=l21 lab=SELB1}
C {lab_pin.sym} 580 150 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 540 120 0 0 {name=l23 lab=BAND1}
C {lab_pin.sym} 580 120 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 120 0 0 {name=MN12
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 660 90 0 1 {name=l25 lab=SELB1}
C {lab_pin.sym} 660 150 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 620 120 0 0 {name=l27 lab=BAND2}
C {lab_pin.sym} 660 120 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 -120 0 0 {name=MP20
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 -150 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 740 -90 0 1 {name=l30 lab=N2A}
C {lab_pin.sym} 700 -120 0 0 {name=l31 lab=BAND1}
C {lab_pin.sym} 740 -120 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 -40 0 0 {name=MP21
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 -70 0 1 {name=l33 lab=N2A}
C {lab_pin.sym} 740 -10 0 1 {name=l34 lab=SELB2}
C {lab_pin.sym} 700 -40 0 0 {name=l35 lab=BAND2}
C {lab_pin.sym} 740 -40 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 120 0 0 {name=MN20
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 90 0 1 {name=l37 lab=SELB2}
C {lab_pin.sym} 740 150 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 700 120 0 0 {name=l39 lab=BAND1}
C {lab_pin.sym} 740 120 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 120 0 0 {name=MN21
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 90 0 1 {name=l41 lab=SELB2}
C {lab_pin.sym} 820 150 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 780 120 0 0 {name=l43 lab=BAND2}
C {lab_pin.sym} 820 120 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 960 -120 0 0 {name=MP30
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 980 -150 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 980 -90 0 1 {name=l46 lab=N3A}
C {lab_pin.sym} 940 -120 0 0 {name=l47 lab=BAND2}
C {lab_pin.sym} 980 -120 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 960 -40 0 0 {name=MP31
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 980 -70 0 1 {name=l49 lab=N3A}
C {lab_pin.sym} 980 -10 0 1 {name=l50 lab=SELB3}
C {lab_pin.sym} 940 -40 0 0 {name=l51 lab=BAND1}
C {lab_pin.sym} 980 -40 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -40 0 0 {name=MP32
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 -70 0 1 {name=l53 lab=N3A}
C {lab_pin.sym} 1060 -10 0 1 {name=l54 lab=SELB3}
C {lab_pin.sym} 1020 -40 0 0 {name=l55 lab=BAND0}
C {lab_pin.sym} 1060 -40 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 120 0 0 {name=MN30
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 980 90 0 1 {name=l57 lab=SELB3}
C {lab_pin.sym} 980 150 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 940 120 0 0 {name=l59 lab=BAND2}
C {lab_pin.sym} 980 120 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 120 0 0 {name=MN31
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 90 0 1 {name=l61 lab=SELB3}
C {lab_pin.sym} 1060 150 0 1 {name=l62 lab=N3B}
C {lab_pin.sym} 1020 120 0 0 {name=l63 lab=BAND1}
C {lab_pin.sym} 1060 120 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MN32
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 170 0 1 {name=l65 lab=N3B}
C {lab_pin.sym} 1060 230 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 1020 200 0 0 {name=l67 lab=BAND0}
C {lab_pin.sym} 1060 200 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -40 0 0 {name=MP40
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -70 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1220 -10 0 1 {name=l70 lab=SELB4}
C {lab_pin.sym} 1180 -40 0 0 {name=l71 lab=BAND2}
C {lab_pin.sym} 1220 -40 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 120 0 0 {name=MN40
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 90 0 1 {name=l73 lab=SELB4}
C {lab_pin.sym} 1220 150 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 1180 120 0 0 {name=l75 lab=BAND2}
C {lab_pin.sym} 1220 120 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -40 0 0 {name=MP50
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1460 -70 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 1460 -10 0 1 {name=l78 lab=SELB5}
C {lab_pin.sym} 1420 -40 0 0 {name=l79 lab=BAND2}
C {lab_pin.sym} 1460 -40 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -120 0 0 {name=MP51
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1540 -150 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1540 -90 0 1 {name=l82 lab=N5A}
C {lab_pin.sym} 1500 -120 0 0 {name=l83 lab=BAND1}
C {lab_pin.sym} 1540 -120 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -40 0 0 {name=MP52
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1540 -70 0 1 {name=l85 lab=N5A}
C {lab_pin.sym} 1540 -10 0 1 {name=l86 lab=SELB5}
C {lab_pin.sym} 1500 -40 0 0 {name=l87 lab=BAND0}
C {lab_pin.sym} 1540 -40 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1440 120 0 0 {name=MN50
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1460 90 0 1 {name=l89 lab=SELB5}
C {lab_pin.sym} 1460 150 0 1 {name=l90 lab=N5B}
C {lab_pin.sym} 1420 120 0 0 {name=l91 lab=BAND2}
C {lab_pin.sym} 1460 120 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 200 0 0 {name=MN51
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1460 170 0 1 {name=l93 lab=N5B}
C {lab_pin.sym} 1460 230 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 1420 200 0 0 {name=l95 lab=BAND1}
C {lab_pin.sym} 1460 200 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1520 200 0 0 {name=MN52
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1540 170 0 1 {name=l97 lab=N5B}
C {lab_pin.sym} 1540 230 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 1500 200 0 0 {name=l99 lab=BAND0}
C {lab_pin.sym} 1540 200 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -40 0 0 {name=MP60
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 -70 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 1700 -10 0 1 {name=l102 lab=SELB6}
C {lab_pin.sym} 1660 -40 0 0 {name=l103 lab=BAND2}
C {lab_pin.sym} 1700 -40 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -40 0 0 {name=MP61
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1780 -70 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 1780 -10 0 1 {name=l106 lab=SELB6}
C {lab_pin.sym} 1740 -40 0 0 {name=l107 lab=BAND1}
C {lab_pin.sym} 1780 -40 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1680 120 0 0 {name=MN60
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 90 0 1 {name=l109 lab=SELB6}
C {lab_pin.sym} 1700 150 0 1 {name=l110 lab=N6A}
C {lab_pin.sym} 1660 120 0 0 {name=l111 lab=BAND2}
C {lab_pin.sym} 1700 120 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 200 0 0 {name=MN61
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 170 0 1 {name=l113 lab=N6A}
C {lab_pin.sym} 1700 230 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 1660 200 0 0 {name=l115 lab=BAND1}
C {lab_pin.sym} 1700 200 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -40 0 0 {name=MP70
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1940 -70 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 1940 -10 0 1 {name=l118 lab=SELB7}
C {lab_pin.sym} 1900 -40 0 0 {name=l119 lab=BAND2}
C {lab_pin.sym} 1940 -40 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -40 0 0 {name=MP71
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 -70 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 2020 -10 0 1 {name=l122 lab=SELB7}
C {lab_pin.sym} 1980 -40 0 0 {name=l123 lab=BAND1}
C {lab_pin.sym} 2020 -40 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -40 0 0 {name=MP72
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2100 -70 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 2100 -10 0 1 {name=l126 lab=SELB7}
C {lab_pin.sym} 2060 -40 0 0 {name=l127 lab=BAND0}
C {lab_pin.sym} 2100 -40 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1920 120 0 0 {name=MN70
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1940 90 0 1 {name=l129 lab=SELB7}
C {lab_pin.sym} 1940 150 0 1 {name=l130 lab=N7A}
C {lab_pin.sym} 1900 120 0 0 {name=l131 lab=BAND2}
C {lab_pin.sym} 1940 120 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1920 200 0 0 {name=MN71
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1940 170 0 1 {name=l133 lab=N7A}
C {lab_pin.sym} 1940 230 0 1 {name=l134 lab=N7B}
C {lab_pin.sym} 1900 200 0 0 {name=l135 lab=BAND1}
C {lab_pin.sym} 1940 200 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1920 280 0 0 {name=MN72
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1940 250 0 1 {name=l137 lab=N7B}
C {lab_pin.sym} 1940 310 0 1 {name=l138 lab=VSS}
C {lab_pin.sym} 1900 280 0 0 {name=l139 lab=BAND0}
C {lab_pin.sym} 1940 280 0 1 {name=l140 lab=VSS}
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
