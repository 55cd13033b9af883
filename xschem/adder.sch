v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 1 {name=p1 lab=CARP}
C {iopin.sym} -300 -380 0 1 {name=p2 lab=CARN}
C {iopin.sym} -300 -360 0 1 {name=p3 lab=GP}
C {iopin.sym} -300 -340 0 1 {name=p4 lab=GN}
C {iopin.sym} -300 -320 0 1 {name=p5 lab=IBIAS}
C {iopin.sym} -300 -300 0 1 {name=p6 lab=PD}
C {iopin.sym} -300 -280 0 1 {name=p7 lab=VDD}
C {iopin.sym} -300 -260 0 1 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MINVP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=PDB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PD}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {PD inverter} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=MINVN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -30 0 1 {name=l5 lab=PDB}
C {lab_pin.sym} 230 0 0 0 {name=l6 lab=PD}
C {lab_pin.sym} 270 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 270 0 0 1 {name=l8 lab=VSS}
T {PD inverter} 190 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MBIAS L=1 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l9 lab=IBIAS}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 520 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 520 0 0 1 {name=l12 lab=VDD}
T {10 uA diode, Vdsat 0.13 V} 440 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 0 0 0 {name=MPUB L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 30 0 1 {name=l13 lab=IBIAS}
C {lab_pin.sym} 730 0 0 0 {name=l14 lab=PDB}
C {lab_pin.sym} 770 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 770 0 0 1 {name=l16 lab=VDD}
T {PD pull-up} 690 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MSP1 L=1 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l17 lab=GP}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=IBIAS}
C {lab_pin.sym} 1020 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1020 0 0 1 {name=l20 lab=VDD}
T {2 x 10 uA source} 940 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 0 0 0 {name=MSP2 L=1 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 30 0 1 {name=l21 lab=GP}
C {lab_pin.sym} 1230 0 0 0 {name=l22 lab=IBIAS}
C {lab_pin.sym} 1270 -30 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 1270 0 0 1 {name=l24 lab=VDD}
T {unit source} 1190 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MSN1 L=1 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l25 lab=GN}
C {lab_pin.sym} 1480 0 0 0 {name=l26 lab=IBIAS}
C {lab_pin.sym} 1520 -30 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1520 0 0 1 {name=l28 lab=VDD}
T {2 x 10 uA source} 1440 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 0 0 0 {name=MSN2 L=1 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 30 0 1 {name=l29 lab=GN}
C {lab_pin.sym} 1730 0 0 0 {name=l30 lab=IBIAS}
C {lab_pin.sym} 1770 -30 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1770 0 0 1 {name=l32 lab=VDD}
T {unit source} 1690 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=MFP L=0.5 W=80 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 280 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} -20 250 0 0 {name=l34 lab=CARP}
C {lab_pin.sym} 20 220 0 1 {name=l35 lab=GP}
C {lab_pin.sym} 20 250 0 1 {name=l36 lab=GP}
T {20 uA, Vsg - Vt below 0} -60 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 250 0 0 {name=MFN L=0.5 W=80 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 280 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 230 250 0 0 {name=l38 lab=CARN}
C {lab_pin.sym} 270 220 0 1 {name=l39 lab=GN}
C {lab_pin.sym} 270 250 0 1 {name=l40 lab=GN}
T {20 uA, Vsg - Vt below 0} 190 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 250 0 0 {name=MPDP L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 220 0 1 {name=l41 lab=GP}
C {lab_pin.sym} 480 250 0 0 {name=l42 lab=PD}
C {lab_pin.sym} 520 280 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 520 250 0 1 {name=l44 lab=VSS}
T {PD pull-down} 440 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 250 0 0 {name=MPDN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 220 0 1 {name=l45 lab=GN}
C {lab_pin.sym} 730 250 0 0 {name=l46 lab=PD}
C {lab_pin.sym} 770 280 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 770 250 0 1 {name=l48 lab=VSS}
T {PD pull-down} 690 310 0 0 0.2 0.2 {}
C {capa.sym} 1000 250 0 0 {name=CIB m=1 value=5f}
C {lab_pin.sym} 1000 220 0 0 {name=l49 lab=IBIAS}
C {lab_pin.sym} 1000 280 0 0 {name=l50 lab=VSS}
T {wire} 940 310 0 0 0.2 0.2 {}
C {capa.sym} 1250 250 0 0 {name=CPDB m=1 value=5f}
C {lab_pin.sym} 1250 220 0 0 {name=l51 lab=PDB}
C {lab_pin.sym} 1250 280 0 0 {name=l52 lab=VSS}
T {wire} 1190 310 0 0 0.2 0.2 {}
