v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 1 {name=p1 lab=CARP}
C {iopin.sym} -400 -280 0 1 {name=p2 lab=CARN}
C {iopin.sym} -400 -260 0 1 {name=p3 lab=GP}
C {iopin.sym} -400 -240 0 1 {name=p4 lab=GN}
C {iopin.sym} -400 -220 0 1 {name=p5 lab=IBIAS}
C {iopin.sym} -400 -200 0 1 {name=p6 lab=PD}
C {iopin.sym} -400 -180 0 1 {name=p7 lab=VDD}
C {iopin.sym} -400 -160 0 1 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MINVP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=PDB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PD}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {PD inverter} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MINVN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=PDB}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=PD}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=VSS}
T {PD inverter} 300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MBIAS W=16 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l9 lab=IBIAS}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 540 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=VDD}
T {10 uA diode, Vdsat 0.13 V} 560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=MPUB W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 30 0 1 {name=l13 lab=IBIAS}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=PDB}
C {lab_pin.sym} 800 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=VDD}
T {PD pull-up} 820 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MSP1 W=16 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l17 lab=GP}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=IBIAS}
C {lab_pin.sym} 1060 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=VDD}
T {2 x 10 uA source} 1080 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MSP2 W=16 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=l21 lab=GP}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=IBIAS}
C {lab_pin.sym} 1320 -30 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=VDD}
T {unit source} 1340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MSN1 W=16 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=GN}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=IBIAS}
C {lab_pin.sym} 20 170 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=VDD}
T {2 x 10 uA source} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=MSN2 W=16 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 230 0 1 {name=l29 lab=GN}
C {lab_pin.sym} 240 200 0 0 {name=l30 lab=IBIAS}
C {lab_pin.sym} 280 170 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 280 200 0 1 {name=l32 lab=VDD}
T {unit source} 300 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=MFP W=80 L=0.5 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 500 200 0 0 {name=l34 lab=CARP}
C {lab_pin.sym} 540 170 0 1 {name=l35 lab=GP}
C {lab_pin.sym} 540 200 0 1 {name=l36 lab=GP}
T {20 uA, Vsg - Vt below 0} 560 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 200 0 0 {name=MFN W=80 L=0.5 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 230 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 760 200 0 0 {name=l38 lab=CARN}
C {lab_pin.sym} 800 170 0 1 {name=l39 lab=GN}
C {lab_pin.sym} 800 200 0 1 {name=l40 lab=GN}
T {20 uA, Vsg - Vt below 0} 820 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MPDP W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l41 lab=GP}
C {lab_pin.sym} 1020 200 0 0 {name=l42 lab=PD}
C {lab_pin.sym} 1060 230 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1060 200 0 1 {name=l44 lab=VSS}
T {PD pull-down} 1080 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MPDN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l45 lab=GN}
C {lab_pin.sym} 1280 200 0 0 {name=l46 lab=PD}
C {lab_pin.sym} 1320 230 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1320 200 0 1 {name=l48 lab=VSS}
T {PD pull-down} 1340 240 0 0 0.2 0.2 {}
C {capa.sym} 0 400 0 0 {name=CIB value=5f m=1}
C {lab_pin.sym} 0 370 0 0 {name=l49 lab=IBIAS}
C {lab_pin.sym} 0 430 0 0 {name=l50 lab=VSS}
T {wire} 40 440 0 0 0.2 0.2 {}
C {capa.sym} 260 400 0 0 {name=CPDB value=5f m=1}
C {lab_pin.sym} 260 370 0 0 {name=l51 lab=PDB}
C {lab_pin.sym} 260 430 0 0 {name=l52 lab=VSS}
T {wire} 300 440 0 0 0.2 0.2 {}
