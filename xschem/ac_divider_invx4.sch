v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1
W=4
L=0.15
nf=2
mult=1
ad=0.58 as=1.16 pd=4.58 ps=9.16
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
T {drives a port wire to the next block} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN1
W=2
L=0.15
nf=2
mult=1
ad=0.29 as=0.58 pd=2.58 ps=5.16
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
T {drives a port wire to the next block} 240 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=A}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=Y}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=A}
C {lab_pin.sym} 220 0 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 220 -30 0 1 {name=l7 lab=Y}
C {lab_pin.sym} 220 30 0 1 {name=l8 lab=VSS}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=A}
C {opin.sym} -300 -180 0 0 {name=p2 lab=Y}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=VSS}
