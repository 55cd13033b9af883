v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {carrier cross switch} 0 -520 0 0 0.3 0.3 {}
C {iopin.sym} 0 -270 0 1 {name=p1 lab=CARP}
C {iopin.sym} 0 70 0 1 {name=p2 lab=CARN}
C {iopin.sym} 0 -400 0 1 {name=p3 lab=CPOL_N}
C {iopin.sym} 0 -100 0 1 {name=p4 lab=CPOL_P}
C {iopin.sym} 760 -320 0 0 {name=p5 lab=CARP_SW}
C {iopin.sym} 760 120 0 0 {name=p6 lab=CARN_SW}
C {iopin.sym} 0 260 0 1 {name=p7 lab=VSS}

N 0 -270 200 -270 {lab=CARP}
N 200 -320 200 -270 {lab=CARP}
N 200 -270 200 -220 {lab=CARP}
N 200 -320 270 -320 {lab=CARP}
N 200 -220 270 -220 {lab=CARP}

N 0 70 200 70 {lab=CARN}
N 200 20 200 70 {lab=CARN}
N 200 70 200 120 {lab=CARN}
N 200 20 270 20 {lab=CARN}
N 200 120 270 120 {lab=CARN}

N 0 -400 300 -400 {lab=CPOL_N}
N 300 -400 300 -360 {lab=CPOL_N}
N 300 160 300 200 {lab=CPOL_N}
N 240 200 300 200 {lab=CPOL_N}
C {lab_pin.sym} 240 200 0 0 {name=l1 lab=CPOL_N}

N 0 -100 300 -100 {lab=CPOL_P}
N 300 -180 300 -100 {lab=CPOL_P}
N 300 -100 300 -20 {lab=CPOL_P}

N 330 -320 580 -320 {lab=CARP_SW}
N 580 -320 760 -320 {lab=CARP_SW}
N 330 20 580 20 {lab=CARP_SW}
N 580 -320 580 20 {lab=CARP_SW}

N 330 -220 520 -220 {lab=CARN_SW}
N 520 -220 520 120 {lab=CARN_SW}
N 330 120 520 120 {lab=CARN_SW}
N 520 120 760 120 {lab=CARN_SW}

C {sky130_fd_pr/nfet_01v8.sym} 300 -340 1 0 {name=MSP W=20 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
T {straight, CPOL_N
20 um in 5 um fingers, L 0.15: about 150 ohm at
slow_hot and 0.62 V, half the 300 ohm allowed} 340 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 1 1 {name=MXP W=20 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
T {crossed, CPOL_P, as MSP} 340 -200 0 0 0.2 0.2 {}
N 300 -320 300 -270 {lab=VSS}
N 300 -270 300 -220 {lab=VSS}
N 300 -270 360 -270 {lab=VSS}
C {lab_pin.sym} 360 -270 0 1 {name=l2 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 300 0 1 0 {name=MXN W=20 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
T {crossed, CPOL_P, as MSP} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 140 1 1 {name=MSN W=20 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
T {straight, CPOL_N, as MSP} 340 140 0 0 0.2 0.2 {}
N 300 20 300 70 {lab=VSS}
N 300 70 300 120 {lab=VSS}
N 300 70 360 70 {lab=VSS}
C {lab_pin.sym} 360 70 0 1 {name=l3 lab=VSS}
