v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {power-down inverter} 0 -450 0 0 0.3 0.3 {}
T {bias diode} 220 -450 0 0 0.3 0.3 {}
T {GP follower and sources} 540 -450 0 0 0.3 0.3 {}
T {GN follower and sources} 1100 -450 0 0 0.3 0.3 {}
C {iopin.sym} 460 -80 0 1 {name=p1 lab=CARP}
C {iopin.sym} 1020 -80 0 1 {name=p2 lab=CARN}
C {iopin.sym} 920 -180 0 0 {name=p3 lab=GP}
C {iopin.sym} 1480 -180 0 0 {name=p4 lab=GN}
C {iopin.sym} 200 -140 0 1 {name=p5 lab=IBIAS}
C {iopin.sym} 0 -180 0 1 {name=p6 lab=PD}
C {iopin.sym} 0 -380 0 1 {name=p7 lab=VDD}
C {iopin.sym} 0 40 0 1 {name=p8 lab=VSS}

N 0 -380 80 -380 {lab=VDD}
N 80 -380 240 -380 {lab=VDD}
N 240 -380 380 -380 {lab=VDD}
N 380 -380 580 -380 {lab=VDD}
N 580 -380 720 -380 {lab=VDD}
N 720 -380 1140 -380 {lab=VDD}
N 1140 -380 1280 -380 {lab=VDD}
N 0 40 80 40 {lab=VSS}
N 80 40 580 40 {lab=VSS}
N 580 40 840 40 {lab=VSS}
N 840 40 1140 40 {lab=VSS}
N 1140 40 1400 40 {lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 60 -280 0 0 {name=MINVP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 60 -80 0 0 {name=MINVN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {PD inverter} 90 -252 0 0 0.2 0.2 {}
N 80 -380 80 -310 {lab=VDD}
N 80 -280 90 -280 {lab=VDD}
N 90 -280 90 -310 {lab=VDD}
N 90 -310 80 -310 {lab=VDD}
N 80 -50 80 40 {lab=VSS}
N 80 -80 90 -80 {lab=VSS}
N 90 -80 90 -50 {lab=VSS}
N 90 -50 80 -50 {lab=VSS}
N 0 -180 20 -180 {lab=PD}
N 20 -180 20 -280 {lab=PD}
N 20 -280 40 -280 {lab=PD}
N 20 -180 20 -80 {lab=PD}
N 20 -80 40 -80 {lab=PD}
N 80 -250 80 -180 {lab=PDB}
N 80 -180 80 -110 {lab=PDB}
N 80 -180 180 -180 {lab=PDB}
N 180 -180 180 -280 {lab=PDB}
N 180 -280 200 -280 {lab=PDB}
C {lab_wire.sym} 130 -180 0 0 {name=l1 lab=PDB}

C {sky130_fd_pr/pfet_01v8.sym} 220 -280 0 0 {name=MPUB W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {PD pull-up} 250 -252 0 0 0.2 0.2 {}
N 240 -380 240 -310 {lab=VDD}
N 240 -280 250 -280 {lab=VDD}
N 250 -280 250 -310 {lab=VDD}
N 250 -310 240 -310 {lab=VDD}
N 240 -250 240 -220 {lab=IBIAS}

C {sky130_fd_pr/pfet_01v8.sym} 360 -280 0 0 {name=MBIAS W=40 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {10 uA diode, Vdsat 0.1 V} 390 -252 0 0 0.2 0.2 {}
N 380 -380 380 -310 {lab=VDD}
N 380 -280 390 -280 {lab=VDD}
N 390 -280 390 -310 {lab=VDD}
N 390 -310 380 -310 {lab=VDD}
N 380 -250 380 -220 {lab=IBIAS}
N 340 -280 340 -220 {lab=IBIAS}
N 200 -140 300 -140 {lab=IBIAS}
N 300 -140 300 -220 {lab=IBIAS}
N 240 -220 300 -220 {lab=IBIAS}
N 300 -220 340 -220 {lab=IBIAS}
N 340 -220 380 -220 {lab=IBIAS}
N 380 -220 540 -220 {lab=IBIAS}
N 540 -220 680 -220 {lab=IBIAS}
N 680 -220 1100 -220 {lab=IBIAS}
N 1100 -220 1240 -220 {lab=IBIAS}

C {sky130_fd_pr/pfet_01v8.sym} 560 -280 0 0 {name=MSP1 W=40 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 -280 0 0 {name=MSP2 W=40 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {2 x 10 uA source} 590 -252 0 0 0.2 0.2 {}
T {unit source} 730 -252 0 0 0.2 0.2 {}
N 580 -380 580 -310 {lab=VDD}
N 580 -280 590 -280 {lab=VDD}
N 590 -280 590 -310 {lab=VDD}
N 590 -310 580 -310 {lab=VDD}
N 720 -380 720 -310 {lab=VDD}
N 720 -280 730 -280 {lab=VDD}
N 730 -280 730 -310 {lab=VDD}
N 730 -310 720 -310 {lab=VDD}
N 540 -280 540 -220 {lab=IBIAS}
N 680 -280 680 -220 {lab=IBIAS}
N 580 -250 580 -180 {lab=GP}
N 720 -250 720 -180 {lab=GP}
N 580 -180 720 -180 {lab=GP}
N 720 -180 840 -180 {lab=GP}
N 840 -180 920 -180 {lab=GP}
N 580 -180 580 -110 {lab=GP}
N 840 -180 840 -110 {lab=GP}

C {sky130_fd_pr/pfet_01v8.sym} 560 -80 0 0 {name=MFP W=80 L=0.5 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
T {20 uA, Vsg - Vt below 0
10 um fingers, matched by MFR in bias} 590 -52 0 0 0.2 0.2 {}
N 460 -80 540 -80 {lab=CARP}
N 580 -80 590 -80 {lab=GP}
N 590 -80 590 -110 {lab=GP}
N 590 -110 580 -110 {lab=GP}
N 580 -50 580 40 {lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 820 -80 0 0 {name=MPDP W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {PD pull-down} 850 -52 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -80 0 0 {name=l2 lab=PD}
N 840 -80 850 -80 {lab=VSS}
N 850 -80 850 -50 {lab=VSS}
N 850 -50 840 -50 {lab=VSS}
N 840 -50 840 40 {lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 1120 -280 0 0 {name=MSN1 W=40 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -280 0 0 {name=MSN2 W=40 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {2 x 10 uA source} 1150 -252 0 0 0.2 0.2 {}
T {unit source} 1290 -252 0 0 0.2 0.2 {}
N 1140 -380 1140 -310 {lab=VDD}
N 1140 -280 1150 -280 {lab=VDD}
N 1150 -280 1150 -310 {lab=VDD}
N 1150 -310 1140 -310 {lab=VDD}
N 1280 -380 1280 -310 {lab=VDD}
N 1280 -280 1290 -280 {lab=VDD}
N 1290 -280 1290 -310 {lab=VDD}
N 1290 -310 1280 -310 {lab=VDD}
N 1100 -280 1100 -220 {lab=IBIAS}
N 1240 -280 1240 -220 {lab=IBIAS}
N 1140 -250 1140 -180 {lab=GN}
N 1280 -250 1280 -180 {lab=GN}
N 1140 -180 1280 -180 {lab=GN}
N 1280 -180 1400 -180 {lab=GN}
N 1400 -180 1480 -180 {lab=GN}
N 1140 -180 1140 -110 {lab=GN}
N 1400 -180 1400 -110 {lab=GN}

C {sky130_fd_pr/pfet_01v8.sym} 1120 -80 0 0 {name=MFN W=80 L=0.5 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
T {20 uA, Vsg - Vt below 0
10 um fingers, matched by MFR in bias} 1150 -52 0 0 0.2 0.2 {}
N 1020 -80 1100 -80 {lab=CARN}
N 1140 -80 1150 -80 {lab=GN}
N 1150 -80 1150 -110 {lab=GN}
N 1150 -110 1140 -110 {lab=GN}
N 1140 -50 1140 40 {lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 1380 -80 0 0 {name=MPDN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {PD pull-down} 1410 -52 0 0 0.2 0.2 {}
C {lab_pin.sym} 1360 -80 0 0 {name=l3 lab=PD}
N 1400 -80 1410 -80 {lab=VSS}
N 1410 -80 1410 -50 {lab=VSS}
N 1410 -50 1400 -50 {lab=VSS}
N 1400 -50 1400 40 {lab=VSS}
