v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loop capacitor, 1.6 pF: a = 0.16 at ICP = 4 with S = 0.5 /V} -40 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=VCTRL}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=VSS}
C {iopin.sym} -400 -300 0 0 {name=p3 lab=VCTRL}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=VSS}
