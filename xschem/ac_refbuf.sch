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
W=2
L=0.15
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -80 -90 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -80 -60 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -80 -30 0 1 {name=l3 lab=MID}
C {lab_pin.sym} -120 -60 0 0 {name=l4 lab=IN}
T {stage 1 small: REF_IN sees about 4.5 fF} -60 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 60 0 0 {name=M2
W=1
L=0.15
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -80 30 0 1 {name=l5 lab=MID}
C {lab_pin.sym} -80 60 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -80 90 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -120 60 0 0 {name=l8 lab=IN}
T {half of M1, threshold near VDD/2} -60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=M3
W=10
L=0.15
nf=2
mult=1
ad=1.45 as=2.9 pd=10.58 ps=21.16
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -90 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 320 -60 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 320 -30 0 1 {name=l11 lab=OUT}
C {lab_pin.sym} 280 -60 0 0 {name=l12 lab=MID}
T {REFB rise under 70 ps into 60 fF at ss, 125 C} 340 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=M4
W=4
L=0.15
nf=2
mult=1
ad=0.58 as=1.16 pd=4.58 ps=9.16
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 30 0 1 {name=l13 lab=OUT}
C {lab_pin.sym} 320 60 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 320 90 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 280 60 0 0 {name=l16 lab=MID}
T {fall matched to the rise} 340 40 0 0 0.2 0.2 {}
