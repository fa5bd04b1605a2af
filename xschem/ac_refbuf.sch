v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first stage: small, so REF_IN sees about 4 fF} -240 -200 0 0 0.25 0.25 {}
T {second stage: REFB edge under 100 ps into about 60 fF} 60 -200 0 0 0.25 0.25 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=M3
W=4
L=0.15
nf=2
mult=1
ad=0.58 as=1.16 pd=4.58 ps=9.16
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=M4
W=2
L=0.15
nf=2
mult=1
ad=0.29 as=0.58 pd=2.58 ps=5.16
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -80 -90 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -80 -60 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -80 -30 0 1 {name=l3 lab=MID}
C {lab_pin.sym} -120 -60 0 0 {name=l4 lab=IN}
C {lab_pin.sym} -120 60 0 0 {name=l5 lab=IN}
C {lab_pin.sym} -80 30 0 1 {name=l6 lab=MID}
C {lab_pin.sym} -80 60 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -80 90 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 220 -90 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 220 -60 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 220 -30 0 1 {name=l11 lab=OUT}
C {lab_pin.sym} 180 -60 0 0 {name=l12 lab=MID}
C {lab_pin.sym} 180 60 0 0 {name=l13 lab=MID}
C {lab_pin.sym} 220 30 0 1 {name=l14 lab=OUT}
C {lab_pin.sym} 220 60 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 90 0 1 {name=l16 lab=VSS}
C {ipin.sym} -300 -140 0 0 {name=p1 lab=IN}
C {opin.sym} -240 -140 0 0 {name=p2 lab=OUT}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 -100 0 0 {name=p4 lab=VSS}
