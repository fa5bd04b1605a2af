v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1
W=3
L=0.15
nf=2
mult=1
ad=0.435 as=0.87 pd=3.58 ps=7.16
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
T {LINE fall starts the PFDRST pulse in one gate} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP2
W=3
L=0.15
nf=2
mult=1
ad=0.435 as=0.87 pd=3.58 ps=7.16
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
T {in series with MP1} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP3
W=1
L=0.15
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
T {hold term, not timed} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN1
W=1.5
L=0.15
nf=1
mult=1
ad=0.435 as=0.435 pd=3.58 ps=3.58
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
T {parallel pair} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN2
W=2.5
L=0.15
nf=1
mult=1
ad=0.725 as=0.725 pd=5.58 ps=5.58
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
T {fast pulse end, it must clear before LINE or REFB rises} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN3
W=3
L=0.15
nf=2
mult=1
ad=0.435 as=0.87 pd=3.58 ps=7.16
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
T {on while enabled, in series with the pulse end} 1040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP4
W=2
L=0.15
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
T {bound and timeout term, sized for a lone DN of 50 to 300 ps: 39 ps at ff with 3 um, 304 ps at ss with 1 um} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MN4
W=4.5
L=0.15
nf=3
mult=1
ad=0.87 as=0.87 pd=6.87 ps=6.87
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
T {third in the stack, wide so that the pulse end stays fast} 1440 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=A1}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=X1}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=A2}
C {lab_pin.sym} 220 0 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 220 -30 0 1 {name=l7 lab=X1}
C {lab_pin.sym} 220 30 0 1 {name=l8 lab=Y}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=B}
C {lab_pin.sym} 420 0 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 420 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 420 30 0 1 {name=l12 lab=Y}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=A1}
C {lab_pin.sym} 620 0 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 620 -30 0 1 {name=l15 lab=Y}
C {lab_pin.sym} 620 30 0 1 {name=l16 lab=X2}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=A2}
C {lab_pin.sym} 820 0 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 820 -30 0 1 {name=l19 lab=Y}
C {lab_pin.sym} 820 30 0 1 {name=l20 lab=X2}
C {lab_pin.sym} 980 0 0 0 {name=l21 lab=B}
C {lab_pin.sym} 1020 0 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 1020 -30 0 1 {name=l23 lab=X2}
C {lab_pin.sym} 1020 30 0 1 {name=l24 lab=X3}
C {lab_pin.sym} 1180 0 0 0 {name=l25 lab=C}
C {lab_pin.sym} 1220 0 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 1220 -30 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1220 30 0 1 {name=l28 lab=Y}
C {lab_pin.sym} 1380 0 0 0 {name=l29 lab=C}
C {lab_pin.sym} 1420 0 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 1420 -30 0 1 {name=l31 lab=X3}
C {lab_pin.sym} 1420 30 0 1 {name=l32 lab=VSS}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=A1}
C {ipin.sym} -300 -180 0 0 {name=p2 lab=A2}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=B}
C {ipin.sym} -300 -150 0 0 {name=p7 lab=C}
C {opin.sym} -300 -140 0 0 {name=p4 lab=Y}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=VSS}
