v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=IN}
C {opin.sym} 520 -200 0 0 {name=p2 lab=OUT}
C {opin.sym} 1520 0 0 0 {name=p5 lab=OUTD}
C {iopin.sym} -200 -240 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 -220 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M1
W=2
L=0.15
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M2
W=1
L=0.15
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=M3
W=10
L=0.15
nf=2
mult=1
ad=1.45 as=2.9 pd=10.58 ps=21.16
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=M4
W=4
L=0.15
nf=2
mult=1
ad=0.58 as=1.16 pd=4.58 ps=9.16
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=M5
W=2
L=0.15
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=M6
W=1
L=0.15
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R1
W=0.35
L=15
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 720 160 0 0 {name=M13
W=1.1
L=1
nf=1
mult=1
ad=0.319 as=0.319 pd=2.78 ps=2.78
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 800 -60 0 0 {name=M7
W=1
L=0.15
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 800 60 0 0 {name=M8
W=0.42
L=2
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -60 0 0 {name=M9
W=2
L=0.15
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 60 0 0 {name=M10
W=1
L=0.15
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -60 0 0 {name=M11
W=5.8
L=0.15
nf=2
mult=1
ad=0.841 as=1.682 pd=6.38 ps=12.76
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 60 0 0 {name=M12
W=2.9
L=0.15
nf=2
mult=1
ad=0.4205 as=0.841 pd=3.48 ps=6.96
nrd=0 nrs=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -60 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 60 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 90 0 1 {name=l4 lab=VSS}
C {lab_wire.sym} 100 0 0 0 {name=l5 lab=MID}
C {lab_pin.sym} 220 -90 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 220 -60 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 220 60 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 220 90 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 420 -90 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 420 -60 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 420 60 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 420 90 0 1 {name=l13 lab=VSS}
C {lab_wire.sym} 460 0 0 0 {name=l14 lab=TAP}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=VSS}
C {lab_wire.sym} 650 60 0 0 {name=l16 lab=SLOW}
C {lab_pin.sym} 740 130 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 740 160 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 740 190 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 780 -60 0 0 {name=l34 lab=SLOW}
C {lab_pin.sym} 780 60 0 0 {name=l35 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 880 160 0 0 {name=M14
W=1
L=0.15
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 160 0 0 {name=l36 lab=TAP}
C {lab_pin.sym} 900 130 0 1 {name=l37 lab=SLOWN}
C {lab_pin.sym} 900 160 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 900 190 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 820 -90 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 820 -60 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 820 60 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 820 90 0 1 {name=l21 lab=VSS}
C {lab_wire.sym} 900 0 0 0 {name=l22 lab=SLOWN}
C {lab_pin.sym} 1020 -90 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 1020 -60 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 1020 60 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 1020 90 0 1 {name=l26 lab=VSS}
C {lab_wire.sym} 1100 0 0 0 {name=l27 lab=PRE}
C {lab_pin.sym} 1220 -90 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 1220 -60 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1220 60 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 1220 90 0 1 {name=l31 lab=VSS}
N -200 0 -20 0 {lab=IN}
N 20 -30 20 0 {lab=MID}
N 20 0 20 30 {lab=MID}
N -20 -60 -20 0 {lab=IN}
N -20 0 -20 60 {lab=IN}
N 20 0 180 0 {lab=MID}
N 220 -30 220 0 {lab=OUT}
N 220 0 220 30 {lab=OUT}
N 180 -60 180 0 {lab=MID}
N 180 0 180 60 {lab=MID}
N 220 0 300 0 {lab=OUT}
N 300 0 380 0 {lab=OUT}
N 300 0 300 -200 {lab=OUT}
N 300 -200 520 -200 {lab=OUT}
N 420 -30 420 0 {lab=TAP}
N 420 0 420 30 {lab=TAP}
N 380 -60 380 0 {lab=OUT}
N 380 0 380 60 {lab=OUT}
N 420 0 500 0 {lab=TAP}
N 500 0 500 -60 {lab=TAP}
N 500 -60 600 -60 {lab=TAP}
N 600 -60 600 -30 {lab=TAP}
N 600 30 600 60 {lab=SLOW}
N 600 60 700 60 {lab=SLOW}
N 700 60 700 160 {lab=SLOW}
N 820 -30 820 0 {lab=SLOWN}
N 820 0 820 30 {lab=SLOWN}
N 820 0 980 0 {lab=SLOWN}
N 1020 -30 1020 0 {lab=PRE}
N 1020 0 1020 30 {lab=PRE}
N 980 -60 980 0 {lab=SLOWN}
N 980 0 980 60 {lab=SLOWN}
N 1020 0 1180 0 {lab=PRE}
N 1220 -30 1220 0 {lab=OUTD}
N 1220 0 1220 30 {lab=OUTD}
N 1180 -60 1180 0 {lab=PRE}
N 1180 0 1180 60 {lab=PRE}
N 1220 0 1520 0 {lab=OUTD}
T {stage 1 small: REF_IN sees about 4.5 fF} 40 -80 0 0 0.2 0.2 {}
T {half of M1, threshold near VDD/2} 40 40 0 0 0.2 0.2 {}
T {REFB rise under 70 ps into 60 fF at ss, 125 C} 240 -80 0 0 0.2 0.2 {}
T {fall matched to the rise} 240 40 0 0 0.2 0.2 {}
T {drives the RC, so R1 sets most of the delay} 440 -80 0 0 0.2 0.2 {}
T {RC of R1 and the gate of M13 is most of REFB to REFBD} 640 -20 0 0 0.2 0.2 {}
T {a gate, not a MIM: it holds within 1 % over the corners where a small MIM spreads 1.5 to 1} 640 210 0 0 0.2 0.2 {}
T {turns once SLOW is a PMOS threshold below VDD, which comes earlier when hot and offsets part of R1's spread} 840 -80 0 0 0.2 0.2 {}
T {weak load, so M7 sets the threshold} 840 40 0 0 0.2 0.2 {}
T {clears SLOWN as soon as REFB falls, since M8 alone would take nanoseconds} 920 170 0 0 0.2 0.2 {}
T {sized so that FB and FBREF stay matched against the one-inverter LINE regenerator at every corner (5/2.5 um gave -5.7 ps at ss, 6.4/3.2 um +5.1 ps at ff)} 1240 -80 0 0 0.2 0.2 {}
T {lvt as in the regenerator} 1240 40 0 0 0.2 0.2 {}
