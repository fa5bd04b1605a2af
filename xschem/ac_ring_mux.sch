v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SEL complement, off the signal path} -195 -70 0 0 0.15 0.15 {}
T {minimum, off the signal path} -195 50 0 0 0.15 0.15 {}
T {LINE tristate inverter, equal to the REFB one so both delays match; it drives stage 1 itself} 45 -150 0 0 0.15 0.15 {}
T {enable, equal to the data device} 45 -70 0 0 0.15 0.15 {}
T {enable, LVT} 45 50 0 0 0.15 0.15 {}
T {data, LVT} 45 130 0 0 0.15 0.15 {}
T {REFB tristate inverter} 365 -150 0 0 0.15 0.15 {}
T {enable, equal to the data device} 365 -70 0 0 0.15 0.15 {}
T {enable, LVT} 365 50 0 0 0.15 0.15 {}
T {data, LVT} 365 130 0 0 0.15 0.15 {}
T {MUX buffer, small so the counter, the output buffer and their wire stay off the ring. At 1/0.5 um its 200 ps at the slow corner left the counter's ARM too late for the arming pulse at 1 GHz} 685 -70 0 0 0.15 0.15 {}
T {LVT, half the PMOS width} 685 50 0 0 0.15 0.15 {}
T {SEL delayed: the LINE pull-up and REFB pull-down open one gate later, so the mux makes before it breaks} -195 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -240 -60 0 0 {name=MP1
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -220 -90 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -220 -30 0 1 {name=l2 lab=SELB}
C {lab_pin.sym} -260 -60 0 0 {name=l3 lab=SEL}
C {lab_pin.sym} -220 -60 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -240 60 0 0 {name=MN1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -220 30 0 1 {name=l5 lab=SELB}
C {lab_pin.sym} -220 90 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -260 60 0 0 {name=l7 lab=SEL}
C {lab_pin.sym} -220 60 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -140 0 0 {name=MPDL
W=6
L=0.15
nf=2
mult=1
ad=0.87 as=1.74 pd=6.58 ps=13.16
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -170 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 20 -110 0 1 {name=l10 lab=PL}
C {lab_pin.sym} -20 -140 0 0 {name=l11 lab=LINE}
C {lab_pin.sym} 20 -140 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MPEL
W=6
L=0.15
nf=2
mult=1
ad=0.87 as=1.74 pd=6.58 ps=13.16
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -90 0 1 {name=l13 lab=PL}
C {lab_pin.sym} 20 -30 0 1 {name=l14 lab=MUXB}
C {lab_pin.sym} -20 -60 0 0 {name=l15 lab=SELD}
C {lab_pin.sym} 20 -60 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 60 0 0 {name=MNEL
W=3
L=0.15
nf=2
mult=1
ad=0.435 as=0.87 pd=3.58 ps=7.16
nrd=0 nrs=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 1 {name=l17 lab=MUXB}
C {lab_pin.sym} 20 90 0 1 {name=l18 lab=NL}
C {lab_pin.sym} -20 60 0 0 {name=l19 lab=SELB}
C {lab_pin.sym} 20 60 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 140 0 0 {name=MNDL
W=3
L=0.15
nf=2
mult=1
ad=0.435 as=0.87 pd=3.58 ps=7.16
nrd=0 nrs=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 110 0 1 {name=l21 lab=NL}
C {lab_pin.sym} 20 170 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} -20 140 0 0 {name=l23 lab=LINE}
C {lab_pin.sym} 20 140 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 320 -140 0 0 {name=MPDR
W=6
L=0.15
nf=2
mult=1
ad=0.87 as=1.74 pd=6.58 ps=13.16
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 340 -170 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 340 -110 0 1 {name=l26 lab=PR}
C {lab_pin.sym} 300 -140 0 0 {name=l27 lab=REFB}
C {lab_pin.sym} 340 -140 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 320 -60 0 0 {name=MPER
W=6
L=0.15
nf=2
mult=1
ad=0.87 as=1.74 pd=6.58 ps=13.16
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 340 -90 0 1 {name=l29 lab=PR}
C {lab_pin.sym} 340 -30 0 1 {name=l30 lab=MUXB}
C {lab_pin.sym} 300 -60 0 0 {name=l31 lab=SELB}
C {lab_pin.sym} 340 -60 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 60 0 0 {name=MNER
W=3
L=0.15
nf=2
mult=1
ad=0.435 as=0.87 pd=3.58 ps=7.16
nrd=0 nrs=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 340 30 0 1 {name=l33 lab=MUXB}
C {lab_pin.sym} 340 90 0 1 {name=l34 lab=NR}
C {lab_pin.sym} 300 60 0 0 {name=l35 lab=SELD}
C {lab_pin.sym} 340 60 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 140 0 0 {name=MNDR
W=3
L=0.15
nf=2
mult=1
ad=0.435 as=0.87 pd=3.58 ps=7.16
nrd=0 nrs=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 340 110 0 1 {name=l37 lab=NR}
C {lab_pin.sym} 340 170 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 300 140 0 0 {name=l39 lab=REFB}
C {lab_pin.sym} 340 140 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 -60 0 0 {name=MPO
W=2
L=0.15
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 660 -90 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 660 -30 0 1 {name=l42 lab=MUX}
C {lab_pin.sym} 620 -60 0 0 {name=l43 lab=MUXB}
C {lab_pin.sym} 660 -60 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 60 0 0 {name=MNO
W=1
L=0.15
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 660 30 0 1 {name=l45 lab=MUX}
C {lab_pin.sym} 660 90 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 620 60 0 0 {name=l47 lab=MUXB}
C {lab_pin.sym} 660 60 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -160 -60 0 0 {name=MP2
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -160 60 0 0 {name=MN2
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -140 -90 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} -140 -30 0 1 {name=l50 lab=SELD}
C {lab_pin.sym} -180 -60 0 0 {name=l51 lab=SELB}
C {lab_pin.sym} -140 -60 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} -140 30 0 1 {name=l53 lab=SELD}
C {lab_pin.sym} -140 90 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} -180 60 0 0 {name=l55 lab=SELB}
C {lab_pin.sym} -140 60 0 1 {name=l56 lab=VSS}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=LINE}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=REFB}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=SEL}
C {opin.sym} -340 -240 0 0 {name=p4 lab=MUXB}
C {opin.sym} -340 -180 0 0 {name=p7 lab=MUX}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=VSS}
