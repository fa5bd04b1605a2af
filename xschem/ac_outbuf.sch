v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -160 0 0 {name=p1 lab=IN}
C {opin.sym} -300 -140 0 0 {name=p2 lab=OUT}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 -100 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -100 -60 0 0 {name=M1
W=0.8
L=0.15
nf=1
mult=1
ad=0.232 as=0.232 pd=2.18 ps=2.18
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -80 -90 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -80 -60 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -80 -30 0 1 {name=l3 lab=A}
C {lab_pin.sym} -120 -60 0 0 {name=l4 lab=IN}
T {MUX sees about 2 fF, weak P delays the falling output} -60 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 60 0 0 {name=M2
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -80 30 0 1 {name=l5 lab=A}
C {lab_pin.sym} -80 60 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -80 90 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -120 60 0 0 {name=l8 lab=IN}
T {minimum N} -60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=M3
W=3.2
L=0.15
nf=1
mult=1
ad=0.928 as=0.928 pd=6.98 ps=6.98
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -90 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 320 -60 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 320 -30 0 1 {name=l11 lab=B}
C {lab_pin.sym} 280 -60 0 0 {name=l12 lab=A}
T {strong P advances the rising output} 340 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=M4
W=1
L=0.15
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 30 0 1 {name=l13 lab=B}
C {lab_pin.sym} 320 60 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 320 90 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 280 60 0 0 {name=l16 lab=A}
T {fanout 2.5 from stage 1} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -60 0 0 {name=M5
W=6
L=0.15
nf=2
mult=1
ad=0.87 as=1.74 pd=6.58 ps=13.16
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -90 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 720 -60 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 720 -30 0 1 {name=l19 lab=C}
C {lab_pin.sym} 680 -60 0 0 {name=l20 lab=B}
T {fanout 3} 740 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 60 0 0 {name=M6
W=3
L=0.15
nf=2
mult=1
ad=0.435 as=0.87 pd=3.58 ps=7.16
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 30 0 1 {name=l21 lab=C}
C {lab_pin.sym} 720 60 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 720 90 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 680 60 0 0 {name=l24 lab=B}
T {P/N of 2} 740 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -60 0 0 {name=M7
W=32
L=0.15
nf=4
mult=1
ad=4.64 as=6.96 pd=33.16 ps=49.74
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 -90 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1120 -60 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 1120 -30 0 1 {name=l27 lab=OUT}
C {lab_pin.sym} 1080 -60 0 0 {name=l28 lab=C}
T {fanout 4 into 215 fF, edges near 60 ps} 1140 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 60 0 0 {name=M8
W=10
L=0.15
nf=4
mult=1
ad=1.45 as=2.175 pd=11.16 ps=16.74
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 30 0 1 {name=l29 lab=OUT}
C {lab_pin.sym} 1120 60 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 1120 90 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1080 60 0 0 {name=l32 lab=C}
T {fall near 60 ps at tt} 1140 40 0 0 0.2 0.2 {}
