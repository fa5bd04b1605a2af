v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1
W=3
L=0.15
nf=1
mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
T {three in series, the wrap term rises in time at 1.2 GHz} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP2
W=3
L=0.15
nf=1
mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
T {three in series} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP3
W=3
L=0.15
nf=1
mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
T {three in series} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN1
W=0.6
L=0.15
nf=1
mult=1
ad=0.174 as=0.174 pd=1.78 ps=1.78
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
T {fast fall} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN2
W=0.6
L=0.15
nf=1
mult=1
ad=0.174 as=0.174 pd=1.78 ps=1.78
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
T {fast fall} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN3
W=0.6
L=0.15
nf=1
mult=1
ad=0.174 as=0.174 pd=1.78 ps=1.78
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
T {fast fall} 1040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP4
W=1
L=0.15
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
T {reload term, static while the ring waits at the mux} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MN4
W=3
L=0.15
nf=2
mult=1
ad=0.435 as=0.87 pd=3.58 ps=7.16
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
T {on except in a re-phase, wide so that the fall stays fast} 1440 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 0 0 0 {name=l25 lab=D}
C {lab_pin.sym} 1220 0 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 1220 -30 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1220 30 0 1 {name=l28 lab=Y}
C {lab_pin.sym} 1380 0 0 0 {name=l29 lab=D}
C {lab_pin.sym} 1420 0 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 1420 -30 0 1 {name=l31 lab=XN}
C {lab_pin.sym} 1420 30 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=A}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=X1}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=B}
C {lab_pin.sym} 220 0 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 220 -30 0 1 {name=l7 lab=X1}
C {lab_pin.sym} 220 30 0 1 {name=l8 lab=X2}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=C}
C {lab_pin.sym} 420 0 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 420 -30 0 1 {name=l11 lab=X2}
C {lab_pin.sym} 420 30 0 1 {name=l12 lab=Y}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=A}
C {lab_pin.sym} 620 0 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 620 -30 0 1 {name=l15 lab=Y}
C {lab_pin.sym} 620 30 0 1 {name=l16 lab=XN}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=B}
C {lab_pin.sym} 820 0 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 820 -30 0 1 {name=l19 lab=Y}
C {lab_pin.sym} 820 30 0 1 {name=l20 lab=XN}
C {lab_pin.sym} 980 0 0 0 {name=l21 lab=C}
C {lab_pin.sym} 1020 0 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 1020 -30 0 1 {name=l23 lab=Y}
C {lab_pin.sym} 1020 30 0 1 {name=l24 lab=XN}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=A}
C {ipin.sym} -300 -180 0 0 {name=p2 lab=B}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=C}
C {ipin.sym} -300 -150 0 0 {name=p5d lab=D}
C {opin.sym} -300 -140 0 0 {name=p4 lab=Y}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=VSS}
