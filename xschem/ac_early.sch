v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=LINE}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=REFBD}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=SEL}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=WCLR}
C {opin.sym} -340 -320 0 0 {name=p5 lab=EARLY}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -1300 0 0 0 {name=MPL1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -1300 110 0 0 {name=MNL1
W=2.5
L=0.15
nf=1
mult=1
ad=0.725 as=0.725 pd=5.58 ps=5.58
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -1300 300 0 0 {name=MPL2
W=3.0
L=0.15
nf=1
mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -1300 410 0 0 {name=MNL2
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -1000 0 0 0 {name=MPR1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -1000 110 0 0 {name=MNR1
W=2.5
L=0.15
nf=1
mult=1
ad=0.725 as=0.725 pd=5.58 ps=5.58
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -1000 300 0 0 {name=MPR2
W=3.0
L=0.15
nf=1
mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -1000 410 0 0 {name=MNR2
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
T {standard-Vt 2.5 um pull-down, minimum PMOS: the higher threshold keeps the slower edge from being read early at ff, Vt matches better than LVT, and each input stays near 4.3 fF} -1360 -90 0 0 0.15 0.15 {}
T {3 um PMOS drives the arbiter and the window directly, because every stage between input and arbiter adds its own delay mismatch} -1360 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 700 0 0 {name=MPWSEL
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -700 780 0 0 {name=MPWO
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -580 780 0 0 {name=MPWL
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -460 780 0 0 {name=MPWR
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -700 900 0 0 {name=MNWSEL
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -580 900 0 0 {name=MNW11
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -580 980 0 0 {name=MNW12
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -580 1060 0 0 {name=MNW13
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -460 900 0 0 {name=MNW21
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -460 980 0 0 {name=MNW22
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -460 1060 0 0 {name=MNW23
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
T {window opened by SEL and held by both inputs, two stacks in swapped order load LINE_S and REFBD_S equally} -760 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -250 700 0 0 {name=MPOPEN
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -250 810 0 0 {name=MNOPEN
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPL
W=1
L=0.15
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 120 0 0 0 {name=MPLX
W=1
L=0.15
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 110 0 0 {name=MNL
W=2
L=0.15
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 190 0 0 {name=MNLX
W=2
L=0.15
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {arbiter half for LINE, input device next to the output} -60 -90 0 0 0.15 0.15 {}
T {LVT, for gain at the metastable point at ss, 125 C, and 2 um for matching} -60 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MPR
W=1
L=0.15
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 620 0 0 0 {name=MPRX
W=1
L=0.15
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 110 0 0 {name=MNR
W=2
L=0.15
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 190 0 0 {name=MNRX
W=2
L=0.15
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {arbiter half for REFBD, an exact copy} 440 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MPFL
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1100 110 0 0 {name=MNFL
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
T {filter: PMOS source on the other half, so nothing passes while metastable} 1040 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MPFR
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1300 110 0 0 {name=MNFR
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPSETH
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1800 80 0 0 {name=MPSETF
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1920 80 0 0 {name=MPSETO
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1800 190 0 0 {name=MNSETF
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1800 270 0 0 {name=MNSETO
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2040 190 0 0 {name=MNSETH
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=MPCLRA
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2200 80 0 0 {name=MPCLRB
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2200 190 0 0 {name=MNCLRA
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2320 190 0 0 {name=MNCLRB
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
T {set by LINE_FIRST while the window is open, held until WCLR} 1740 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 500 0 0 {name=MPLSETH
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1800 580 0 0 {name=MPLSETF
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1920 580 0 0 {name=MPLSETO
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1800 690 0 0 {name=MNLSETF
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1800 770 0 0 {name=MNLSETO
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2040 690 0 0 {name=MNLSETH
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2200 500 0 0 {name=MPLCLRA
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2200 580 0 0 {name=MPLCLRB
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2200 690 0 0 {name=MNLCLRA
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2320 690 0 0 {name=MNLCLRB
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
T {copy of the latch on REF_FIRST, its output unused, so both halves see equal loads} 1740 410 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=MPOUT
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2500 110 0 0 {name=MNOUT
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
model=nfet_01v8
spiceprefix=X
}
T {EARLY into the divider} 2440 -90 0 0 0.15 0.15 {}
T {wire loads, 0.15 fF/um} -60 420 0 0 0.15 0.15 {}
C {capa.sym} 0 500 0 0 {name=CW1
m=1
value=0.3f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 120 500 0 0 {name=CW2
m=1
value=0.3f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 720 500 0 0 {name=CW7
m=1
value=0.9f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 840 500 0 0 {name=CW8
m=1
value=0.9f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 960 500 0 0 {name=CW9
m=1
value=1.2f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 1080 500 0 0 {name=CW10
m=1
value=1.2f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 1200 500 0 0 {name=CW11
m=1
value=0.6f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 1320 500 0 0 {name=CW12
m=1
value=0.6f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 1440 500 0 0 {name=CW13
m=1
value=0.6f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 1560 500 0 0 {name=CW14
m=1
value=0.6f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 1680 500 0 0 {name=CW15
m=1
value=0.6f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 1800 500 0 0 {name=CW16
m=1
value=0.6f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 1920 500 0 0 {name=CW17
m=1
value=1.5f
footprint=1206
device="ceramic capacitor"}
N -1280 30 -1280 80 {lab=LINE_N}
N -1280 330 -1280 380 {lab=LINE_S}
N -980 30 -980 80 {lab=REFBD_N}
N -980 330 -980 380 {lab=REFBD_S}
N -680 730 -680 750 {lab=OPEN_P}
N -680 750 -440 750 {lab=OPEN_P}
N -680 810 -440 810 {lab=OPEN_N}
N -560 930 -560 950 {lab=OPEN_S01}
N -560 1010 -560 1030 {lab=OPEN_S02}
N -440 930 -440 950 {lab=OPEN_S11}
N -440 1010 -440 1030 {lab=OPEN_S12}
N -230 730 -230 780 {lab=OPEN}
N 20 -30 140 -30 {lab=VDD}
N 20 30 140 30 {lab=WIN_LINE_N}
N 20 30 20 80 {lab=WIN_LINE_N}
N 20 140 20 160 {lab=WIN_LINE_N_1}
N 520 -30 640 -30 {lab=VDD}
N 520 30 640 30 {lab=WIN_REF_N}
N 520 30 520 80 {lab=WIN_REF_N}
N 520 140 520 160 {lab=WIN_REF_N_1}
N 1120 30 1120 80 {lab=LINE_FIRST}
N 1320 30 1320 80 {lab=REF_FIRST}
N 1820 30 1820 50 {lab=HELD_N_P}
N 1820 50 1940 50 {lab=HELD_N_P}
N 1820 110 1940 110 {lab=HELD_N}
N 1820 110 1820 160 {lab=HELD_N}
N 1820 160 2060 160 {lab=HELD_N}
N 1820 220 1820 240 {lab=HELD_N_N}
N 2220 30 2220 50 {lab=HELD_P}
N 2220 110 2220 160 {lab=HELD}
N 2220 160 2340 160 {lab=HELD}
N 2220 220 2340 220 {lab=VSS}
N 1820 530 1820 550 {lab=LATE_N_P}
N 1820 550 1940 550 {lab=LATE_N_P}
N 1820 610 1940 610 {lab=LATE_N}
N 1820 610 1820 660 {lab=LATE_N}
N 1820 660 2060 660 {lab=LATE_N}
N 1820 720 1820 740 {lab=LATE_N_N}
N 2220 530 2220 550 {lab=LATE_P}
N 2220 610 2220 660 {lab=LATE}
N 2220 660 2340 660 {lab=LATE}
N 2220 720 2340 720 {lab=VSS}
N 2520 30 2520 80 {lab=EARLY}
C {lab_pin.sym} -1320 0 0 0 {name=l1 lab=LINE}
C {lab_pin.sym} -1280 0 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -1320 110 0 0 {name=l3 lab=LINE}
C {lab_pin.sym} -1280 110 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} -1280 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -1280 70 0 1 {name=l6 lab=LINE_N}
C {lab_pin.sym} -1280 140 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -1320 300 0 0 {name=l8 lab=LINE_N}
C {lab_pin.sym} -1280 300 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -1320 410 0 0 {name=l10 lab=LINE_N}
C {lab_pin.sym} -1280 410 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -1280 270 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} -1280 370 0 1 {name=l13 lab=LINE_S}
C {lab_pin.sym} -1280 440 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} -1020 0 0 0 {name=l29 lab=REFBD}
C {lab_pin.sym} -980 0 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} -1020 110 0 0 {name=l31 lab=REFBD}
C {lab_pin.sym} -980 110 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} -980 -30 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} -980 70 0 1 {name=l34 lab=REFBD_N}
C {lab_pin.sym} -980 140 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} -1020 300 0 0 {name=l36 lab=REFBD_N}
C {lab_pin.sym} -980 300 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} -1020 410 0 0 {name=l38 lab=REFBD_N}
C {lab_pin.sym} -980 410 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} -980 270 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} -980 370 0 1 {name=l41 lab=REFBD_S}
C {lab_pin.sym} -980 440 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} -720 700 0 0 {name=l57 lab=SEL}
C {lab_pin.sym} -680 700 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} -680 670 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} -720 780 0 0 {name=l60 lab=OPEN}
C {lab_pin.sym} -680 780 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} -600 780 0 0 {name=l62 lab=LINE_S}
C {lab_pin.sym} -560 780 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} -480 780 0 0 {name=l64 lab=REFBD_S}
C {lab_pin.sym} -440 780 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} -440 810 0 1 {name=l66 lab=OPEN_N}
C {lab_pin.sym} -720 900 0 0 {name=l67 lab=SEL}
C {lab_pin.sym} -680 900 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} -680 870 0 1 {name=l69 lab=OPEN_N}
C {lab_pin.sym} -680 930 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} -600 900 0 0 {name=l71 lab=OPEN}
C {lab_pin.sym} -560 900 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} -560 870 0 1 {name=l73 lab=OPEN_N}
C {lab_pin.sym} -600 980 0 0 {name=l74 lab=LINE_S}
C {lab_pin.sym} -560 980 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} -600 1060 0 0 {name=l76 lab=REFBD_S}
C {lab_pin.sym} -560 1060 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} -560 1090 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} -480 900 0 0 {name=l79 lab=OPEN}
C {lab_pin.sym} -440 900 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} -440 870 0 1 {name=l81 lab=OPEN_N}
C {lab_pin.sym} -480 980 0 0 {name=l82 lab=REFBD_S}
C {lab_pin.sym} -440 980 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} -480 1060 0 0 {name=l84 lab=LINE_S}
C {lab_pin.sym} -440 1060 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} -440 1090 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} -270 700 0 0 {name=l87 lab=OPEN_N}
C {lab_pin.sym} -230 700 0 1 {name=l88 lab=VDD}
C {lab_pin.sym} -270 810 0 0 {name=l89 lab=OPEN_N}
C {lab_pin.sym} -230 810 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} -230 670 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} -230 770 0 1 {name=l92 lab=OPEN}
C {lab_pin.sym} -230 840 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l94 lab=LINE_S}
C {lab_pin.sym} 20 0 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 100 0 0 0 {name=l96 lab=WIN_REF_N}
C {lab_pin.sym} 140 0 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 140 -30 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 140 30 0 1 {name=l99 lab=WIN_LINE_N}
C {lab_pin.sym} -20 110 0 0 {name=l100 lab=LINE_S}
C {lab_pin.sym} 20 110 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} -20 190 0 0 {name=l102 lab=WIN_REF_N}
C {lab_pin.sym} 20 190 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 20 220 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 480 0 0 0 {name=l105 lab=REFBD_S}
C {lab_pin.sym} 520 0 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 600 0 0 0 {name=l107 lab=WIN_LINE_N}
C {lab_pin.sym} 640 0 0 1 {name=l108 lab=VDD}
C {lab_pin.sym} 640 -30 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 640 30 0 1 {name=l110 lab=WIN_REF_N}
C {lab_pin.sym} 480 110 0 0 {name=l111 lab=REFBD_S}
C {lab_pin.sym} 520 110 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 480 190 0 0 {name=l113 lab=WIN_LINE_N}
C {lab_pin.sym} 520 190 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 520 220 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 1080 0 0 0 {name=l116 lab=WIN_LINE_N}
C {lab_pin.sym} 1120 0 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 1120 -30 0 1 {name=l118 lab=WIN_REF_N}
C {lab_pin.sym} 1080 110 0 0 {name=l119 lab=WIN_LINE_N}
C {lab_pin.sym} 1120 110 0 1 {name=l120 lab=VSS}
C {lab_pin.sym} 1120 70 0 1 {name=l121 lab=LINE_FIRST}
C {lab_pin.sym} 1120 140 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 1280 0 0 0 {name=l123 lab=WIN_REF_N}
C {lab_pin.sym} 1320 0 0 1 {name=l124 lab=VDD}
C {lab_pin.sym} 1320 -30 0 1 {name=l125 lab=WIN_LINE_N}
C {lab_pin.sym} 1280 110 0 0 {name=l126 lab=WIN_REF_N}
C {lab_pin.sym} 1320 110 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 1320 70 0 1 {name=l128 lab=REF_FIRST}
C {lab_pin.sym} 1320 140 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 1780 0 0 0 {name=l130 lab=HELD}
C {lab_pin.sym} 1820 0 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 1820 -30 0 1 {name=l132 lab=VDD}
C {lab_pin.sym} 1780 80 0 0 {name=l133 lab=LINE_FIRST}
C {lab_pin.sym} 1820 80 0 1 {name=l134 lab=VDD}
C {lab_pin.sym} 1900 80 0 0 {name=l135 lab=OPEN}
C {lab_pin.sym} 1940 80 0 1 {name=l136 lab=VDD}
C {lab_pin.sym} 1780 190 0 0 {name=l137 lab=LINE_FIRST}
C {lab_pin.sym} 1820 190 0 1 {name=l138 lab=VSS}
C {lab_pin.sym} 1780 270 0 0 {name=l139 lab=OPEN}
C {lab_pin.sym} 1820 270 0 1 {name=l140 lab=VSS}
C {lab_pin.sym} 2020 190 0 0 {name=l141 lab=HELD}
C {lab_pin.sym} 2060 190 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 2060 160 0 1 {name=l143 lab=HELD_N}
C {lab_pin.sym} 1820 300 0 1 {name=l144 lab=VSS}
C {lab_pin.sym} 2060 220 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 2180 0 0 0 {name=l146 lab=WCLR}
C {lab_pin.sym} 2220 0 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 2220 -30 0 1 {name=l148 lab=VDD}
C {lab_pin.sym} 2180 80 0 0 {name=l149 lab=HELD_N}
C {lab_pin.sym} 2220 80 0 1 {name=l150 lab=VDD}
C {lab_pin.sym} 2180 190 0 0 {name=l151 lab=WCLR}
C {lab_pin.sym} 2220 190 0 1 {name=l152 lab=VSS}
C {lab_pin.sym} 2300 190 0 0 {name=l153 lab=HELD_N}
C {lab_pin.sym} 2340 190 0 1 {name=l154 lab=VSS}
C {lab_pin.sym} 2340 160 0 1 {name=l155 lab=HELD}
C {lab_pin.sym} 2340 220 0 1 {name=l156 lab=VSS}
C {lab_pin.sym} 1780 500 0 0 {name=l157 lab=LATE}
C {lab_pin.sym} 1820 500 0 1 {name=l158 lab=VDD}
C {lab_pin.sym} 1820 470 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} 1780 580 0 0 {name=l160 lab=REF_FIRST}
C {lab_pin.sym} 1820 580 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 1900 580 0 0 {name=l162 lab=OPEN}
C {lab_pin.sym} 1940 580 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 1780 690 0 0 {name=l164 lab=REF_FIRST}
C {lab_pin.sym} 1820 690 0 1 {name=l165 lab=VSS}
C {lab_pin.sym} 1780 770 0 0 {name=l166 lab=OPEN}
C {lab_pin.sym} 1820 770 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 2020 690 0 0 {name=l168 lab=LATE}
C {lab_pin.sym} 2060 690 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 2060 660 0 1 {name=l170 lab=LATE_N}
C {lab_pin.sym} 1820 800 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 2060 720 0 1 {name=l172 lab=VSS}
C {lab_pin.sym} 2180 500 0 0 {name=l173 lab=WCLR}
C {lab_pin.sym} 2220 500 0 1 {name=l174 lab=VDD}
C {lab_pin.sym} 2220 470 0 1 {name=l175 lab=VDD}
C {lab_pin.sym} 2180 580 0 0 {name=l176 lab=LATE_N}
C {lab_pin.sym} 2220 580 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} 2180 690 0 0 {name=l178 lab=WCLR}
C {lab_pin.sym} 2220 690 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 2300 690 0 0 {name=l180 lab=LATE_N}
C {lab_pin.sym} 2340 690 0 1 {name=l181 lab=VSS}
C {lab_pin.sym} 2340 660 0 1 {name=l182 lab=LATE}
C {lab_pin.sym} 2340 720 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 2480 0 0 0 {name=l184 lab=HELD_N}
C {lab_pin.sym} 2520 0 0 1 {name=l185 lab=VDD}
C {lab_pin.sym} 2480 110 0 0 {name=l186 lab=HELD_N}
C {lab_pin.sym} 2520 110 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 2520 -30 0 1 {name=l188 lab=VDD}
C {lab_pin.sym} 2520 70 0 1 {name=l189 lab=EARLY}
C {lab_pin.sym} 2520 140 0 1 {name=l190 lab=VSS}
C {lab_pin.sym} 0 470 0 1 {name=l191 lab=LINE_N}
C {lab_pin.sym} 0 530 0 1 {name=l192 lab=VSS}
C {lab_pin.sym} 120 470 0 1 {name=l193 lab=REFBD_N}
C {lab_pin.sym} 120 530 0 1 {name=l194 lab=VSS}
C {lab_pin.sym} 720 470 0 1 {name=l203 lab=LINE_S}
C {lab_pin.sym} 720 530 0 1 {name=l204 lab=VSS}
C {lab_pin.sym} 840 470 0 1 {name=l205 lab=REFBD_S}
C {lab_pin.sym} 840 530 0 1 {name=l206 lab=VSS}
C {lab_pin.sym} 960 470 0 1 {name=l207 lab=WIN_LINE_N}
C {lab_pin.sym} 960 530 0 1 {name=l208 lab=VSS}
C {lab_pin.sym} 1080 470 0 1 {name=l209 lab=WIN_REF_N}
C {lab_pin.sym} 1080 530 0 1 {name=l210 lab=VSS}
C {lab_pin.sym} 1200 470 0 1 {name=l211 lab=LINE_FIRST}
C {lab_pin.sym} 1200 530 0 1 {name=l212 lab=VSS}
C {lab_pin.sym} 1320 470 0 1 {name=l213 lab=REF_FIRST}
C {lab_pin.sym} 1320 530 0 1 {name=l214 lab=VSS}
C {lab_pin.sym} 1440 470 0 1 {name=l215 lab=HELD_N}
C {lab_pin.sym} 1440 530 0 1 {name=l216 lab=VSS}
C {lab_pin.sym} 1560 470 0 1 {name=l217 lab=HELD}
C {lab_pin.sym} 1560 530 0 1 {name=l218 lab=VSS}
C {lab_pin.sym} 1680 470 0 1 {name=l219 lab=LATE_N}
C {lab_pin.sym} 1680 530 0 1 {name=l220 lab=VSS}
C {lab_pin.sym} 1800 470 0 1 {name=l221 lab=LATE}
C {lab_pin.sym} 1800 530 0 1 {name=l222 lab=VSS}
C {lab_pin.sym} 1920 470 0 1 {name=l223 lab=OPEN}
C {lab_pin.sym} 1920 530 0 1 {name=l224 lab=VSS}
