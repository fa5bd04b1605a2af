v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=EN}
C {opin.sym} -400 -280 0 0 {name=p2 lab=IREF}
C {opin.sym} -400 -260 0 0 {name=p3 lab=VPRESET}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=VSS}
T {enable} -400 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -60 0 0 {name=M1
W=1
L=0.15
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -280 -90 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -280 -60 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -280 -30 0 1 {name=l3 lab=ENB}
C {lab_pin.sym} -320 -60 0 0 {name=l4 lab=EN}
T {EN is static, small inverter} -260 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 60 0 0 {name=M2
W=0.5
L=0.15
nf=1
mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -280 30 0 1 {name=l5 lab=ENB}
C {lab_pin.sym} -280 60 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -280 90 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -320 60 0 0 {name=l8 lab=EN}
T {EN is static} -260 40 0 0 0.2 0.2 {}
T {beta multiplier} 0 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M3
W=16
L=2
nf=2
mult=1
ad=2.32 as=4.64 pd=16.58 ps=33.16
nrd=0 nrs=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -230 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 20 -170 0 1 {name=l11 lab=VBN}
C {lab_pin.sym} -20 -200 0 0 {name=l12 lab=VBP}
T {LVT for headroom at ss, -40 C, 1.71 V} 40 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=M4
W=16
L=2
nf=2
mult=1
ad=2.32 as=4.64 pd=16.58 ps=33.16
nrd=0 nrs=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 320 -230 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 320 -200 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 320 -170 0 1 {name=l15 lab=VBP}
C {lab_pin.sym} 280 -200 0 0 {name=l16 lab=VBP}
T {L = 2 for supply rejection} 340 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M5
W=2
L=2
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l17 lab=VBN}
C {lab_pin.sym} 20 0 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l20 lab=VBN}
T {long L for output resistance} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M6
W=8
L=2
nf=4
mult=1
ad=1.16 as=1.74 pd=9.16 ps=13.74
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -30 0 1 {name=l21 lab=VBP}
C {lab_pin.sym} 320 0 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 320 30 0 1 {name=l23 lab=NS}
C {lab_pin.sym} 280 0 0 0 {name=l24 lab=VBN}
T {four units of M5} 340 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 160 0 0 {name=R1
W=0.69
L=25.9
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 320 130 0 1 {name=l25 lab=NS}
C {lab_pin.sym} 320 190 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 300 160 0 0 {name=l27 lab=VSS}
T {sets IREF = 10 uA at tt, I goes as 1/R^2} 360 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=M7
W=16
L=2
nf=2
mult=1
ad=2.32 as=4.64 pd=16.58 ps=33.16
nrd=0 nrs=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 -230 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 620 -200 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 620 -170 0 1 {name=l30 lab=IREF}
C {lab_pin.sym} 580 -200 0 0 {name=l31 lab=VBP}
T {IREF out, 1:1 with M3} 640 -220 0 0 0.2 0.2 {}
T {power-down} 900 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=M8
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -230 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 920 -200 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 920 -170 0 1 {name=l34 lab=VBP}
C {lab_pin.sym} 880 -200 0 0 {name=l35 lab=EN}
T {holds VBP at VDD while EN is low} 940 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M9
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -30 0 1 {name=l36 lab=VBN}
C {lab_pin.sym} 920 0 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 920 30 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 880 0 0 0 {name=l39 lab=ENB}
T {holds VBN at VSS while EN is low} 940 -20 0 0 0.2 0.2 {}
T {start-up} 1200 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M10
W=0.42
L=2
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -230 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 1220 -200 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1220 -170 0 1 {name=l42 lab=START}
C {lab_pin.sym} 1180 -200 0 0 {name=l43 lab=ENB}
T {weak pull-up, about 6 uA} 1240 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M11
W=4
L=0.5
nf=1
mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 1 {name=l44 lab=START}
C {lab_pin.sym} 1220 0 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1220 30 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l47 lab=VBN}
T {overpowers M10 once VBN is up} 1240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 160 0 0 {name=M12
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 130 0 1 {name=l48 lab=START}
C {lab_pin.sym} 1220 160 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 1220 190 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 1180 160 0 0 {name=l51 lab=ENB}
T {clears START while EN is low} 1240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M13
W=1
L=0.5
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 -30 0 1 {name=l52 lab=VBP}
C {lab_pin.sym} 1520 0 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 1520 30 0 1 {name=l54 lab=VBN}
C {lab_pin.sym} 1480 0 0 0 {name=l55 lab=START}
T {kicks VBP down and VBN up} 1540 -20 0 0 0.2 0.2 {}
T {preset replica} 1800 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -200 0 0 {name=M14
W=64
L=2
nf=8
mult=1
ad=9.28 as=11.6 pd=66.32 ps=82.9
nrd=0 nrs=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1820 -230 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 1820 -200 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1820 -170 0 1 {name=l58 lab=VPRESET}
C {lab_pin.sym} 1780 -200 0 0 {name=l59 lab=VBP}
T {4 x IREF, four units of M3} 1840 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M15
W=8.5
L=1
nf=5
mult=1
ad=1.479 as=1.479 pd=11.94 ps=11.94
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 -30 0 1 {name=l60 lab=VPRESET}
C {lab_pin.sym} 1820 0 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 1820 30 0 1 {name=l62 lab=RS}
C {lab_pin.sym} 1780 0 0 0 {name=l63 lab=VPRESET}
T {half of the branch's MC, so V_preset is where MC carries 8 x IREF at every corner} 1840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1820 160 0 0 {name=R2
W=0.69
L=9.03
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1820 130 0 1 {name=l64 lab=RS}
C {lab_pin.sym} 1820 190 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 1800 160 0 0 {name=l66 lab=VSS}
T {one unit of RC1 and RC2 in parallel} 1860 140 0 0 0.2 0.2 {}
