v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS} -160 -700 0 0 0.4 0.4 {}
T {ERROR AMPLIFIERS} 420 -700 0 0 0.4 0.4 {}
T {LEVEL SHIFT} 1240 -700 0 0 0.4 0.4 {}
T {VIRTUAL GROUNDS AND INP MIRROR} 1620 -700 0 0 0.4 0.4 {}
T {OUTPUT STAGE} 2280 -700 0 0 0.4 0.4 {}
T {POWER DOWN} 2780 -700 0 0 0.4 0.4 {}
T {MPB: 10 uA reference diode
MPR: 10 uA to nfet diode
MNB: reference, L of MNSP
MPSB, MNSB: PD clamps} -160 -630 0 0 0.2 0.2 {}
T {MPT: 45 uA tail, 15 uA per input
MPAP: sigma Vt 0.39 mV
MPAR: replica at VCM, as MPAP
MPAN: same as MPAP
MPCR: levels the input drains, MPCP and MPCN copy it} 420 -630 0 0 0.2 0.2 {}
T {MPSP, MPSN: 10 uA follower bias
MPFP, MPFN: own n-well, weak inversion
MNSGP, MNSGN: PD clamps} 1240 -630 0 0 0.2 0.2 {}
T {MNCP, MNCN: own p-well, no body effect
MNSP, MNSN: 20 uA, low gm/Id
MPMP1, MPMP2: own n-well, gm/Id 12
RMP1, RMP2: degeneration, gm R 2
MPSD: PD clamp} 1620 -630 0 0 0.2 0.2 {}
T {MPO: 110 uA, Z near DP
MNO: 110 uA sink
RZ: nulling resistor
CC: Miller, sets loop UGF
MPSZ, MNSO: PD clamps, OUT to VSS in power-down} 2280 -630 0 0 0.2 0.2 {}
T {MPI: long for low leakage} 2780 -630 0 0 0.2 0.2 {}
T {REP: 5k, zero above
the crossover} 280 -50 0 0 0.2 0.2 {}
T {CEP: inner crossover
11 to 15 MHz} 280 60 0 0 0.2 0.2 {}
T {REN, CEN:
as REP, CEP} 1260 60 0 0 0.2 0.2 {}
T {MNLR: load diode, AR below CR
MNLP, MNLN: copies of MNLR
MNSR: PD clamp} 560 450 0 0 0.2 0.2 {}
N -300 -460 -100 -460 {lab=VDD}
N -100 -460 80 -460 {lab=VDD}
N 80 -460 240 -460 {lab=VDD}
N 240 -460 800 -460 {lab=VDD}
N 800 -460 1300 -460 {lab=VDD}
N 1300 -460 1500 -460 {lab=VDD}
N 1500 -460 1660 -460 {lab=VDD}
N 1660 -460 1800 -460 {lab=VDD}
N 1800 -460 2100 -460 {lab=VDD}
N 2100 -460 2280 -460 {lab=VDD}
N 2280 -460 2460 -460 {lab=VDD}
N 2460 -460 2920 -460 {lab=VDD}
N -300 420 240 420 {lab=VSS}
N 240 420 380 420 {lab=VSS}
N 380 420 600 420 {lab=VSS}
N 600 420 800 420 {lab=VSS}
N 800 420 940 420 {lab=VSS}
N 940 420 1100 420 {lab=VSS}
N 1100 420 1800 420 {lab=VSS}
N 1800 420 2100 420 {lab=VSS}
N 2100 420 2460 420 {lab=VSS}
N 2460 420 2640 420 {lab=VSS}
N 2640 420 2920 420 {lab=VSS}
N -100 -430 -100 -460 {lab=VDD}
N 80 -430 80 -460 {lab=VDD}
N 240 -430 240 -460 {lab=VDD}
N 800 -430 800 -460 {lab=VDD}
N 1300 -430 1300 -460 {lab=VDD}
N 1500 -430 1500 -460 {lab=VDD}
N 1660 -430 1660 -460 {lab=VDD}
N 1800 -440 1800 -460 {lab=VDD}
N 2100 -440 2100 -460 {lab=VDD}
N 2280 -430 2280 -460 {lab=VDD}
N 2460 -230 2460 -460 {lab=VDD}
N 2920 -430 2920 -460 {lab=VDD}
N 240 330 240 420 {lab=VSS}
N 380 330 380 420 {lab=VSS}
N 600 330 600 420 {lab=VSS}
N 800 330 800 420 {lab=VSS}
N 940 330 940 420 {lab=VSS}
N 1100 330 1100 420 {lab=VSS}
N 1800 330 1800 420 {lab=VSS}
N 2100 330 2100 420 {lab=VSS}
N 2460 330 2460 420 {lab=VSS}
N 2640 330 2640 420 {lab=VSS}
N 2920 330 2920 420 {lab=VSS}
N -300 -300 -100 -300 {lab=IBIAS}
N -100 -300 20 -300 {lab=IBIAS}
N 20 -300 80 -300 {lab=IBIAS}
N 80 -300 180 -300 {lab=IBIAS}
N -100 -370 -100 -300 {lab=IBIAS}
N 80 -370 80 -300 {lab=IBIAS}
N 40 -400 20 -400 {lab=IBIAS}
N 20 -400 20 -300 {lab=IBIAS}
N 180 -300 180 -400 {lab=IBIAS}
N 180 -400 200 -400 {lab=IBIAS}
N -100 -400 -80 -400 {lab=VDD}
N 80 -400 100 -400 {lab=VDD}
N 240 -400 260 -400 {lab=VDD}
N 240 -370 240 200 {lab=NB}
N 240 200 240 240 {lab=NB}
N 240 240 240 270 {lab=NB}
N 200 300 180 300 {lab=NB}
N 180 300 180 240 {lab=NB}
N 180 240 240 240 {lab=NB}
N 380 270 380 200 {lab=NB}
N 380 200 240 200 {lab=NB}
N 240 300 260 300 {lab=VSS}
N 380 300 400 300 {lab=VSS}
N 800 -370 800 -340 {lab=SE}
N 600 -340 800 -340 {lab=SE}
N 800 -340 1100 -340 {lab=SE}
N 800 -400 820 -400 {lab=VDD}
N 600 -310 600 -340 {lab=SE}
N 800 -310 800 -340 {lab=SE}
N 1100 -310 1100 -340 {lab=SE}
N 600 -280 620 -280 {lab=VDD}
N 800 -280 820 -280 {lab=VDD}
N 1100 -280 1080 -280 {lab=VDD}
N 600 -250 600 -190 {lab=CP}
N 800 -250 800 -190 {lab=CR}
N 1100 -250 1100 -190 {lab=CN}
N 600 -160 620 -160 {lab=VDD}
N 800 -160 820 -160 {lab=VDD}
N 1100 -160 1080 -160 {lab=VDD}
N 600 -130 600 -40 {lab=EP}
N 600 -40 600 160 {lab=EP}
N 600 160 600 270 {lab=EP}
N 800 -130 800 200 {lab=AR}
N 800 200 800 220 {lab=AR}
N 800 220 800 270 {lab=AR}
N 1100 -130 1100 -120 {lab=EN}
N 1100 -120 1100 -40 {lab=EN}
N 1100 -40 1100 270 {lab=EN}
N 600 -40 500 -40 {lab=EP}
N 500 20 500 50 {lab=EPZ}
N 500 110 500 130 {lab=VSS}
N 1100 -40 1200 -40 {lab=EN}
N 1200 20 1200 50 {lab=ENZ}
N 1200 110 1200 130 {lab=VSS}
N 800 220 740 220 {lab=AR}
N 740 220 660 220 {lab=AR}
N 740 220 740 300 {lab=AR}
N 740 300 760 300 {lab=AR}
N 660 220 660 300 {lab=AR}
N 660 300 640 300 {lab=AR}
N 800 200 940 200 {lab=AR}
N 940 200 1040 200 {lab=AR}
N 1040 200 1040 300 {lab=AR}
N 1040 300 1060 300 {lab=AR}
N 940 270 940 200 {lab=AR}
N 600 300 580 300 {lab=VSS}
N 800 300 820 300 {lab=VSS}
N 940 300 960 300 {lab=VSS}
N 1100 300 1120 300 {lab=VSS}
N 600 160 1440 160 {lab=EP}
N 1440 160 1440 -120 {lab=EP}
N 1440 -120 1460 -120 {lab=EP}
N 1100 -120 1260 -120 {lab=EN}
N 1300 -400 1320 -400 {lab=VDD}
N 1300 -370 1300 -240 {lab=GN}
N 1300 -240 1300 -200 {lab=GN}
N 1300 -200 1300 -150 {lab=GN}
N 1300 -120 1330 -120 {lab=GN}
N 1330 -120 1330 -200 {lab=GN}
N 1330 -200 1300 -200 {lab=GN}
N 1500 -400 1520 -400 {lab=VDD}
N 1500 -370 1500 -180 {lab=GP}
N 1500 -180 1500 -150 {lab=GP}
N 1500 -120 1530 -120 {lab=GP}
N 1530 -120 1530 -180 {lab=GP}
N 1300 -240 1900 -240 {lab=GN}
N 1900 -240 2040 -240 {lab=GN}
N 2040 -240 2040 -100 {lab=GN}
N 2040 -100 2060 -100 {lab=GN}
N 1900 -220 1900 -240 {lab=GN}
N 1900 -190 1920 -190 {lab=VSS}
N 1500 -180 1530 -180 {lab=GP}
N 1530 -180 1640 -180 {lab=GP}
N 1640 -180 1740 -180 {lab=GP}
N 1740 -180 1740 -100 {lab=GP}
N 1740 -100 1760 -100 {lab=GP}
N 1640 -160 1640 -180 {lab=GP}
N 1640 -130 1660 -130 {lab=VSS}
N 1660 -400 1680 -400 {lab=VDD}
N 1660 -370 1660 -250 {lab=DP}
N 1660 -250 1800 -250 {lab=DP}
N 1800 -380 1800 -365 {lab=SP1}
N 1800 -365 1800 -350 {lab=SP1}
N 1800 -320 1780 -320 {lab=SP1}
N 1780 -320 1780 -365 {lab=SP1}
N 1780 -365 1800 -365 {lab=SP1}
N 2100 -380 2100 -365 {lab=SP2}
N 2100 -365 2100 -350 {lab=SP2}
N 2100 -320 2120 -320 {lab=SP2}
N 2120 -320 2120 -365 {lab=SP2}
N 2120 -365 2100 -365 {lab=SP2}
N 1840 -320 1950 -320 {lab=DP}
N 1950 -320 2060 -320 {lab=DP}
N 1950 -320 1950 -270 {lab=DP}
N 1950 -270 1800 -270 {lab=DP}
N 1800 -290 1800 -270 {lab=DP}
N 1800 -270 1800 -250 {lab=DP}
N 1800 -250 1800 -130 {lab=DP}
N 1800 -100 1820 -100 {lab=INP}
N 1820 -100 1820 -50 {lab=INP}
N 1820 -50 1800 -50 {lab=INP}
N 1800 -70 1800 -50 {lab=INP}
N 1800 -50 1800 100 {lab=INP}
N 1800 100 1800 270 {lab=INP}
N 1800 100 1700 100 {lab=INP}
N 1800 300 1820 300 {lab=VSS}
N 2100 -290 2100 -200 {lab=Z}
N 2100 -200 2100 -130 {lab=Z}
N 2100 -100 2120 -100 {lab=INN}
N 2120 -100 2120 -50 {lab=INN}
N 2120 -50 2100 -50 {lab=INN}
N 2100 -70 2100 -50 {lab=INN}
N 2100 -50 2100 100 {lab=INN}
N 2100 100 2100 270 {lab=INN}
N 2100 100 2200 100 {lab=INN}
N 2100 300 2120 300 {lab=VSS}
N 2100 -200 2280 -200 {lab=Z}
N 2280 -200 2340 -200 {lab=Z}
N 2340 -200 2420 -200 {lab=Z}
N 2280 -370 2280 -200 {lab=Z}
N 2280 -400 2300 -400 {lab=VDD}
N 2340 -140 2340 -110 {lab=ZC}
N 2340 -50 2340 -20 {lab=OUT}
N 2340 -20 2460 -20 {lab=OUT}
N 2460 -200 2480 -200 {lab=VDD}
N 2460 -170 2460 -20 {lab=OUT}
N 2460 -20 2460 100 {lab=OUT}
N 2460 100 2460 270 {lab=OUT}
N 2460 100 2640 100 {lab=OUT}
N 2640 100 2760 100 {lab=OUT}
N 2640 270 2640 100 {lab=OUT}
N 2460 300 2480 300 {lab=VSS}
N 2640 300 2660 300 {lab=VSS}
N 2880 -400 2860 -400 {lab=PD}
N 2860 -400 2860 0 {lab=PD}
N 2860 0 2860 300 {lab=PD}
N 2860 300 2880 300 {lab=PD}
N 2800 0 2860 0 {lab=PD}
N 2920 -400 2940 -400 {lab=VDD}
N 2920 300 2940 300 {lab=VSS}
N 2920 -370 2920 0 {lab=PDB}
N 2920 0 2920 270 {lab=PDB}
N 2920 0 3000 0 {lab=PDB}
C {iopin.sym} 1700 100 0 1 {name=p1 lab=INP}
C {iopin.sym} 2200 100 0 0 {name=p2 lab=INN}
C {iopin.sym} 2760 100 0 0 {name=p3 lab=OUT}
C {iopin.sym} -300 -200 0 1 {name=p4 lab=VCM}
C {iopin.sym} -300 -300 0 1 {name=p5 lab=IBIAS}
C {iopin.sym} 2800 0 0 1 {name=p6 lab=PD}
C {iopin.sym} -300 -460 0 1 {name=p7 lab=VDD}
C {iopin.sym} -300 420 0 1 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 60 -400 0 0 {name=MPB W=20 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 220 -400 0 0 {name=MPR W=20 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 220 300 0 0 {name=MNB W=8 L=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 780 -400 0 0 {name=MPT W=90 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -280 0 0 {name=MPAR W=200 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -160 0 0 {name=MPCR W=20 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 780 300 0 0 {name=MNLR W=24 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -280 0 0 {name=MPAP W=200 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -160 0 0 {name=MPCP W=20 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 300 0 1 {name=MNLP W=24 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -280 0 1 {name=MPAN W=200 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -160 0 1 {name=MPCN W=20 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 300 0 0 {name=MNLN W=24 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 80 0 0 {name=CEP W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 500 -10 0 0 {name=REP W=1 L=15 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 80 0 1 {name=CEN W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1200 -10 0 1 {name=REN W=1 L=15 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -400 0 0 {name=MPSP W=20 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 -120 0 0 {name=MPFP W=80 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -400 0 0 {name=MPSN W=20 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 -120 0 0 {name=MPFN W=80 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1780 -100 0 0 {name=MNCP W=20 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 -100 0 0 {name=MNCN W=20 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1780 300 0 0 {name=MNSP W=16 L=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2080 300 0 0 {name=MNSN W=16 L=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 -320 0 1 {name=MPMP1 W=50 L=1.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 -320 0 0 {name=MPMP2 W=50 L=1.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1800 -410 0 0 {name=RMP1 W=2 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2100 -410 0 0 {name=RMP2 W=2 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 -200 0 0 {name=MPO W=64 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2440 300 0 0 {name=MNO W=60 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2340 -170 0 0 {name=RZ W=1 L=6 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 -80 0 0 {name=CC W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -400 0 0 {name=MPI W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2900 300 0 0 {name=MNI W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -120 -400 0 0 {name=MPSB W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -400 0 0 {name=MPSD W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2260 -400 0 0 {name=MPSZ W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 360 300 0 0 {name=MNSB W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 920 300 0 0 {name=MNSR W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1620 -130 0 0 {name=MNSGP W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -190 0 0 {name=MNSGN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2620 300 0 0 {name=MNSO W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -140 -400 0 0 {name=l1 lab=PDB}
C {lab_pin.sym} -80 -400 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 100 -400 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 260 -400 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 260 300 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 340 300 0 0 {name=l6 lab=PD}
C {lab_pin.sym} 400 300 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 760 -400 0 0 {name=l8 lab=IBIAS}
C {lab_pin.sym} 820 -400 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 560 -280 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 620 -280 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 760 -280 0 0 {name=l12 lab=VCM}
C {lab_pin.sym} 820 -280 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1140 -280 0 1 {name=l14 lab=INN}
C {lab_pin.sym} 1080 -280 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 560 -160 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 620 -160 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 760 -160 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 820 -160 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1140 -160 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 1080 -160 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 480 -10 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 500 130 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1220 -10 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 1200 130 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 580 300 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 820 300 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 900 300 0 0 {name=l28 lab=PD}
C {lab_pin.sym} 960 300 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 1120 300 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 1260 -400 0 0 {name=l31 lab=IBIAS}
C {lab_pin.sym} 1320 -400 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 1300 -90 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 1460 -400 0 0 {name=l34 lab=IBIAS}
C {lab_pin.sym} 1520 -400 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1500 -90 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 1860 -190 0 0 {name=l37 lab=PD}
C {lab_pin.sym} 1920 -190 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1900 -160 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1600 -130 0 0 {name=l40 lab=PD}
C {lab_pin.sym} 1660 -130 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 1640 -100 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 1620 -400 0 0 {name=l43 lab=PDB}
C {lab_pin.sym} 1680 -400 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 1780 -410 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 2080 -410 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 1760 300 0 0 {name=l47 lab=NB}
C {lab_pin.sym} 1820 300 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 2060 300 0 0 {name=l49 lab=NB}
C {lab_pin.sym} 2120 300 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 2240 -400 0 0 {name=l51 lab=PDB}
C {lab_pin.sym} 2300 -400 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 2320 -170 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 2480 -200 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 2420 300 0 0 {name=l55 lab=NB}
C {lab_pin.sym} 2480 300 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 2600 300 0 0 {name=l57 lab=PD}
C {lab_pin.sym} 2660 300 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 2940 -400 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 2940 300 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 3000 0 0 1 {name=l61 lab=PDB}
C {lab_wire.sym} 240 0 0 0 {name=l62 lab=NB}
C {lab_wire.sym} 700 -340 0 0 {name=l63 lab=SE}
C {lab_wire.sym} 600 -220 0 0 {name=l64 lab=CP}
C {lab_wire.sym} 800 -220 0 0 {name=l65 lab=CR}
C {lab_wire.sym} 1100 -220 0 1 {name=l66 lab=CN}
C {lab_wire.sym} 600 100 0 0 {name=l67 lab=EP}
C {lab_wire.sym} 800 100 0 0 {name=l68 lab=AR}
C {lab_wire.sym} 1100 100 0 1 {name=l69 lab=EN}
C {lab_wire.sym} 500 35 0 0 {name=l70 lab=EPZ}
C {lab_wire.sym} 1200 35 0 1 {name=l71 lab=ENZ}
C {lab_wire.sym} 1580 -180 0 0 {name=l72 lab=GP}
C {lab_wire.sym} 2000 -240 0 0 {name=l73 lab=GN}
C {lab_wire.sym} 1800 -200 0 0 {name=l74 lab=DP}
C {lab_wire.sym} 1780 -340 0 0 {name=l75 lab=SP1}
C {lab_wire.sym} 2120 -340 0 1 {name=l76 lab=SP2}
C {lab_wire.sym} 2390 -200 0 0 {name=l77 lab=Z}
C {lab_wire.sym} 2340 -125 0 0 {name=l78 lab=ZC}
