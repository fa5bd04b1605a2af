v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS source, about the VP diode, LVT at 0.5 um because the standard PMOS is weak when long} 45 -130 0 0 0.15 0.15 {}
T {switch, wide so the top band runs close to its source current} 45 -50 0 0 0.15 0.15 {}
T {switch, LVT for a fast top band} 45 30 0 0 0.15 0.15 {}
T {NMOS source, about the VN diode, twice minimum length for flicker} 45 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -120 0 0 {name=MP1
W=13
L=0.5
nf=5
mult=1
ad=2.262 as=2.262 pd=17.34 ps=17.34
nrd=0 nrs=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -150 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -90 0 1 {name=l2 lab=PS}
C {lab_pin.sym} -20 -120 0 0 {name=l3 lab=VP}
C {lab_pin.sym} 20 -120 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=MP2
W=6
L=0.15
nf=2
mult=1
ad=0.87 as=1.74 pd=6.58 ps=13.16
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -70 0 1 {name=l5 lab=PS}
C {lab_pin.sym} 20 -10 0 1 {name=l6 lab=OUT}
C {lab_pin.sym} -20 -40 0 0 {name=l7 lab=IN}
C {lab_pin.sym} 20 -40 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 40 0 0 {name=MN2
W=3
L=0.15
nf=2
mult=1
ad=0.435 as=0.87 pd=3.58 ps=7.16
nrd=0 nrs=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 10 0 1 {name=l9 lab=OUT}
C {lab_pin.sym} 20 70 0 1 {name=l10 lab=NS}
C {lab_pin.sym} -20 40 0 0 {name=l11 lab=IN}
C {lab_pin.sym} 20 40 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MN1
W=5.2
L=0.3
nf=2
mult=1
ad=0.754 as=1.508 pd=5.78 ps=11.56
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 90 0 1 {name=l13 lab=NS}
C {lab_pin.sym} 20 150 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} -20 120 0 0 {name=l15 lab=VN}
C {lab_pin.sym} 20 120 0 1 {name=l16 lab=VSS}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=IN}
C {opin.sym} -340 -280 0 0 {name=p2 lab=OUT}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=VP}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=VN}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=VSS}
