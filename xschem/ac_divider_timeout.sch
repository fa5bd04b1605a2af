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
T {reset drive} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN1
W=0.5
L=0.15
nf=1
mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
T {reset drive} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R1
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
T {about 60 kOhm} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C1 model=cap_mim_m3_1 W=7.8 L=7.8 MF=1 spiceprefix=X}
T {about 125 fF, sets 4.3 ns at tt} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN2
W=1
L=0.15
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
T {empties C1 as soon as SEL or LINE falls} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MP2
W=0.42
L=4
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
T {weak load, so TN falls once T reaches about the NMOS threshold} 1040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MN3
W=2
L=0.15
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
T {threshold falls when hot, against R1 rising, so the timeout spreads less than the RC} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 260 0 0 {name=MP3
W=1
L=0.15
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
T {output} 240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=MN4
W=0.5
L=0.15
nf=1
mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
T {output} 440 300 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=A}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=AN}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=A}
C {lab_pin.sym} 220 0 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 220 -30 0 1 {name=l7 lab=AN}
C {lab_pin.sym} 220 30 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 400 -30 0 1 {name=l9 lab=A}
C {lab_pin.sym} 400 30 0 1 {name=l10 lab=T}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 600 -30 0 1 {name=l12 lab=T}
C {lab_pin.sym} 600 30 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=l14 lab=AN}
C {lab_pin.sym} 820 0 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 820 -30 0 1 {name=l16 lab=T}
C {lab_pin.sym} 820 30 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1020 -30 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 1020 30 0 1 {name=l21 lab=TN}
C {lab_pin.sym} -20 260 0 0 {name=l22 lab=T}
C {lab_pin.sym} 20 260 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 230 0 1 {name=l24 lab=TN}
C {lab_pin.sym} 20 290 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 180 260 0 0 {name=l26 lab=TN}
C {lab_pin.sym} 220 260 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 220 230 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 220 290 0 1 {name=l29 lab=Y}
C {lab_pin.sym} 380 260 0 0 {name=l30 lab=TN}
C {lab_pin.sym} 420 260 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 420 230 0 1 {name=l32 lab=Y}
C {lab_pin.sym} 420 290 0 1 {name=l33 lab=VSS}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=A}
C {opin.sym} -300 -180 0 0 {name=p2 lab=Y}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=VSS}
