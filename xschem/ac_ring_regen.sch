v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {one inversion, so the ring has seven; drives LINE with an edge near REFB's in the top bands} 45 -70 0 0 0.15 0.15 {}
T {LVT, half the PMOS width} 45 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP1
W=10
L=0.15
nf=2
mult=1
ad=1.45 as=2.9 pd=10.58 ps=21.16
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=OUT}
C {lab_pin.sym} -20 -60 0 0 {name=l3 lab=IN}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 60 0 0 {name=MN1
W=5
L=0.15
nf=2
mult=1
ad=0.725 as=1.45 pd=5.58 ps=11.16
nrd=0 nrs=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=OUT}
C {lab_pin.sym} 20 90 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -20 60 0 0 {name=l7 lab=IN}
C {lab_pin.sym} 20 60 0 1 {name=l8 lab=VSS}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=IN}
C {opin.sym} -340 -280 0 0 {name=p2 lab=OUT}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=VSS}
