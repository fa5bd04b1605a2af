v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1
W=1
L=0.15
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
T {input stage, transparent while CK is low} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP2
W=1
L=0.15
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
T {input stage} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN1
W=0.5
L=0.15
nf=1
mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
T {input stage} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP3
W=0.8
L=0.15
nf=1
mult=1
ad=0.232 as=0.232 pd=2.18 ps=2.18
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
T {precharge} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN2
W=1.2
L=0.15
nf=1
mult=1
ad=0.348 as=0.348 pd=2.98 ps=2.98
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
T {strong, so YP falls before the output stage droops} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN3
W=1.2
L=0.15
nf=1
mult=1
ad=0.348 as=0.348 pd=2.98 ps=2.98
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
T {strong evaluate} 1040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MP4
W=1
L=0.15
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
T {output stage} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 260 0 0 {name=MN4
W=0.7
L=0.15
nf=1
mult=1
ad=0.203 as=0.203 pd=1.98 ps=1.98
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
T {weaker than the evaluate stack} 240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=MN5
W=0.7
L=0.15
nf=1
mult=1
ad=0.203 as=0.203 pd=1.98 ps=1.98
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
T {weaker than the evaluate stack} 440 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 260 0 0 {name=MP5
W=1
L=0.15
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
T {buffers the dynamic node} 640 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 260 0 0 {name=MN6
W=0.5
L=0.15
nf=1
mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
T {buffers the dynamic node} 840 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 260 0 0 {name=MP6
W=1
L=0.15
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
T {complement for the dual-rail gates} 1040 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MN7
W=0.5
L=0.15
nf=1
mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
T {complement for the dual-rail gates} 40 560 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=D}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=X1}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=CK}
C {lab_pin.sym} 220 0 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 220 -30 0 1 {name=l7 lab=X1}
C {lab_pin.sym} 220 30 0 1 {name=l8 lab=X}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=D}
C {lab_pin.sym} 420 0 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 420 -30 0 1 {name=l11 lab=X}
C {lab_pin.sym} 420 30 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=CK}
C {lab_pin.sym} 620 0 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 620 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 620 30 0 1 {name=l16 lab=YP}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=X}
C {lab_pin.sym} 820 0 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 820 -30 0 1 {name=l19 lab=YP}
C {lab_pin.sym} 820 30 0 1 {name=l20 lab=X2}
C {lab_pin.sym} 980 0 0 0 {name=l21 lab=CK}
C {lab_pin.sym} 1020 0 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 1020 -30 0 1 {name=l23 lab=X2}
C {lab_pin.sym} 1020 30 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} -20 260 0 0 {name=l25 lab=YP}
C {lab_pin.sym} 20 260 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 20 290 0 1 {name=l28 lab=Z}
C {lab_pin.sym} 180 260 0 0 {name=l29 lab=YP}
C {lab_pin.sym} 220 260 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 220 230 0 1 {name=l31 lab=Z}
C {lab_pin.sym} 220 290 0 1 {name=l32 lab=X3}
C {lab_pin.sym} 380 260 0 0 {name=l33 lab=CK}
C {lab_pin.sym} 420 260 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 420 230 0 1 {name=l35 lab=X3}
C {lab_pin.sym} 420 290 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 580 260 0 0 {name=l37 lab=Z}
C {lab_pin.sym} 620 260 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 620 230 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 620 290 0 1 {name=l40 lab=Q}
C {lab_pin.sym} 780 260 0 0 {name=l41 lab=Z}
C {lab_pin.sym} 820 260 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 820 230 0 1 {name=l43 lab=Q}
C {lab_pin.sym} 820 290 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 980 260 0 0 {name=l45 lab=Q}
C {lab_pin.sym} 1020 260 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 1020 230 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1020 290 0 1 {name=l48 lab=QN}
C {lab_pin.sym} -20 520 0 0 {name=l49 lab=Q}
C {lab_pin.sym} 20 520 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 20 490 0 1 {name=l51 lab=QN}
C {lab_pin.sym} 20 550 0 1 {name=l52 lab=VSS}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=CK}
C {ipin.sym} -300 -180 0 0 {name=p2 lab=D}
C {opin.sym} -300 -160 0 0 {name=p3 lab=Q}
C {opin.sym} -300 -140 0 0 {name=p4 lab=QN}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=VSS}
