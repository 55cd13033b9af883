v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS} -80 -480 0 0 0.4 0.4 {}
T {FIRST STAGE} 420 -480 0 0 0.4 0.4 {}
T {SECOND STAGE} 1320 -480 0 0 0.4 0.4 {}
T {OUTPUT} 1820 -480 0 0 0.4 0.4 {}
T {POWER-DOWN} 2380 -480 0 0 0.4 0.4 {}
T {PD clamp} -80 -370 0 0 0.2 0.2 {}
T {reference diode,
10 uA} 60 -380 0 0 0.2 0.2 {}
T {narrow W,
about 1.6 uA} 230 -380 0 0 0.2 0.2 {}
T {PD clamp} 400 -370 0 0 0.2 0.2 {}
T {lvt diodes (MP2, MP3),
weak inversion} 540 -380 0 0 0.2 0.2 {}
T {cross pair (MP4, MP5), 1.44x diode, sets hysteresis.
L 2 keeps the off-side device saturated
so the ratio holds over corners.} 740 -410 0 0 0.2 0.2 {}
T {PD clamp} 1240 -370 0 0 0.2 0.2 {}
T {copies of the diodes} 1460 -370 0 0 0.2 0.2 {}
T {PD clamp} 1820 -370 0 0 0.2 0.2 {}
T {hvt pfet, PD leakage} 2000 -370 0 0 0.2 0.2 {}
T {PDB inverter, hvt pfet} 2440 -370 0 0 0.2 0.2 {}
T {lvt pair near weak inversion
keeps TAIL up at 0.55 V CM.
L 2 limits DIBL across the pair.} 720 75 0 0 0.2 0.2 {}
T {pfet to nfet, long L} 220 380 0 0 0.2 0.2 {}
T {PD clamp} 400 380 0 0 0.2 0.2 {}
T {2x, tail 3.3 uA} 800 380 0 0 0.2 0.2 {}
T {PD clamp} 1300 380 0 0 0.2 0.2 {}
T {mirror, 1:1} 1560 380 0 0 0.2 0.2 {}
N -200 -320 -40 -320 {lab=VDD}
N -40 -320 120 -320 {lab=VDD}
N 120 -320 280 -320 {lab=VDD}
N 280 -320 460 -320 {lab=VDD}
N 460 -320 600 -320 {lab=VDD}
N 600 -320 760 -320 {lab=VDD}
N 760 -320 960 -320 {lab=VDD}
N 960 -320 1120 -320 {lab=VDD}
N 1120 -320 1260 -320 {lab=VDD}
N 1260 -320 1520 -320 {lab=VDD}
N 1520 -320 1720 -320 {lab=VDD}
N 1720 -320 1880 -320 {lab=VDD}
N 1880 -320 2060 -320 {lab=VDD}
N 2060 -320 2520 -320 {lab=VDD}
N -200 360 280 360 {lab=VSS}
N 280 360 440 360 {lab=VSS}
N 440 360 560 360 {lab=VSS}
N 560 360 860 360 {lab=VSS}
N 860 360 960 360 {lab=VSS}
N 960 360 1360 360 {lab=VSS}
N 1360 360 1440 360 {lab=VSS}
N 1440 360 1520 360 {lab=VSS}
N 1520 360 1720 360 {lab=VSS}
N 1720 360 1940 360 {lab=VSS}
N 1940 360 2060 360 {lab=VSS}
N 2060 360 2520 360 {lab=VSS}
N -40 -260 -40 -320 {lab=VDD}
N 120 -260 120 -320 {lab=VDD}
N 280 -260 280 -320 {lab=VDD}
N 460 -260 460 -320 {lab=VDD}
N 600 -260 600 -320 {lab=VDD}
N 760 -260 760 -320 {lab=VDD}
N 960 -260 960 -320 {lab=VDD}
N 1120 -260 1120 -320 {lab=VDD}
N 1260 -260 1260 -320 {lab=VDD}
N 1520 -260 1520 -320 {lab=VDD}
N 1720 -260 1720 -320 {lab=VDD}
N 1880 -260 1880 -320 {lab=VDD}
N 2060 -260 2060 -320 {lab=VDD}
N 2520 -260 2520 -320 {lab=VDD}
N 280 310 280 360 {lab=VSS}
N 440 310 440 360 {lab=VSS}
N 860 310 860 360 {lab=VSS}
N 1360 310 1360 360 {lab=VSS}
N 1520 310 1520 360 {lab=VSS}
N 1720 310 1720 360 {lab=VSS}
N 2060 310 2060 360 {lab=VSS}
N 2520 310 2520 360 {lab=VSS}
N -200 -150 -40 -150 {lab=IBIAS}
N -40 -150 60 -150 {lab=IBIAS}
N 60 -150 120 -150 {lab=IBIAS}
N 120 -150 160 -150 {lab=IBIAS}
N 160 -150 220 -150 {lab=IBIAS}
N -40 -200 -40 -150 {lab=IBIAS}
N 120 -200 120 -150 {lab=IBIAS}
N 80 -230 60 -230 {lab=IBIAS}
N 60 -230 60 -150 {lab=IBIAS}
N 220 -150 220 -230 {lab=IBIAS}
N 220 -230 240 -230 {lab=IBIAS}
N -40 -230 -20 -230 {lab=VDD}
N 120 -230 140 -230 {lab=VDD}
N 280 -230 300 -230 {lab=VDD}
N 280 -200 280 220 {lab=VBN}
N 280 220 280 250 {lab=VBN}
N 240 280 220 280 {lab=VBN}
N 220 280 220 220 {lab=VBN}
N 220 220 280 220 {lab=VBN}
N 280 250 440 250 {lab=VBN}
N 440 250 560 250 {lab=VBN}
N 560 250 800 250 {lab=VBN}
N 800 250 800 280 {lab=VBN}
N 800 280 820 280 {lab=VBN}
N 280 280 300 280 {lab=VSS}
N 440 280 460 280 {lab=VSS}
N 860 280 880 280 {lab=VSS}
N 460 -200 460 -130 {lab=LEFT}
N 460 -130 600 -130 {lab=LEFT}
N 460 -230 480 -230 {lab=VDD}
N 600 -230 680 -230 {lab=VDD}
N 680 -230 760 -230 {lab=VDD}
N 960 -230 1040 -230 {lab=VDD}
N 1040 -230 1120 -230 {lab=VDD}
N 560 -230 540 -230 {lab=LEFT}
N 540 -230 540 -170 {lab=LEFT}
N 540 -170 600 -170 {lab=LEFT}
N 600 -200 600 -170 {lab=LEFT}
N 1160 -230 1180 -230 {lab=RIGHT}
N 1180 -230 1180 -170 {lab=RIGHT}
N 1180 -170 1120 -170 {lab=RIGHT}
N 1120 -200 1120 -170 {lab=RIGHT}
N 760 -200 760 -150 {lab=LEFT}
N 760 -150 600 -150 {lab=LEFT}
N 960 -200 960 -150 {lab=RIGHT}
N 960 -150 1120 -150 {lab=RIGHT}
N 800 -230 820 -230 {lab=RIGHT}
N 820 -230 820 -90 {lab=RIGHT}
N 820 -90 1120 -90 {lab=RIGHT}
N 920 -230 900 -230 {lab=LEFT}
N 900 -230 900 -110 {lab=LEFT}
N 900 -110 600 -110 {lab=LEFT}
N 600 -170 600 -150 {lab=LEFT}
N 600 -150 600 -130 {lab=LEFT}
N 600 -130 600 -110 {lab=LEFT}
N 600 -110 600 -80 {lab=LEFT}
N 600 -80 600 30 {lab=LEFT}
N 600 30 600 70 {lab=LEFT}
N 1120 -170 1120 -150 {lab=RIGHT}
N 1120 -150 1120 -130 {lab=RIGHT}
N 1120 -130 1120 -90 {lab=RIGHT}
N 1120 -90 1120 -80 {lab=RIGHT}
N 1120 -80 1120 50 {lab=RIGHT}
N 1120 50 1120 70 {lab=RIGHT}
N 1260 -200 1260 -130 {lab=RIGHT}
N 1260 -130 1120 -130 {lab=RIGHT}
N 1260 -230 1240 -230 {lab=VDD}
N 600 100 620 100 {lab=VSS}
N 1120 100 1100 100 {lab=VSS}
N 600 130 600 160 {lab=TAIL}
N 1120 130 1120 160 {lab=TAIL}
N 600 160 860 160 {lab=TAIL}
N 860 160 1120 160 {lab=TAIL}
N 860 160 860 230 {lab=TAIL}
N 860 230 860 250 {lab=TAIL}
N 480 100 560 100 {lab=INP}
N 480 200 1180 200 {lab=INN}
N 1180 200 1180 100 {lab=INN}
N 1180 100 1160 100 {lab=INN}
N 600 30 1460 30 {lab=LEFT}
N 1460 30 1460 -230 {lab=LEFT}
N 1460 -230 1480 -230 {lab=LEFT}
N 1120 50 1660 50 {lab=RIGHT}
N 1660 50 1660 -230 {lab=RIGHT}
N 1660 -230 1680 -230 {lab=RIGHT}
N 1520 -230 1540 -230 {lab=VDD}
N 1720 -230 1740 -230 {lab=VDD}
N 1520 -200 1520 180 {lab=MIRROR}
N 1520 180 1520 220 {lab=MIRROR}
N 1520 220 1520 250 {lab=MIRROR}
N 1560 280 1620 280 {lab=MIRROR}
N 1620 280 1680 280 {lab=MIRROR}
N 1620 280 1620 220 {lab=MIRROR}
N 1620 220 1520 220 {lab=MIRROR}
N 1360 250 1360 180 {lab=MIRROR}
N 1360 180 1440 180 {lab=MIRROR}
N 1440 180 1520 180 {lab=MIRROR}
N 1520 280 1500 280 {lab=VSS}
N 1720 280 1740 280 {lab=VSS}
N 1360 280 1380 280 {lab=VSS}
N 1720 -200 1720 30 {lab=STAGE2}
N 1720 30 1720 250 {lab=STAGE2}
N 1880 -200 1880 30 {lab=STAGE2}
N 1720 30 1880 30 {lab=STAGE2}
N 1880 30 1940 30 {lab=STAGE2}
N 1940 30 2000 30 {lab=STAGE2}
N 1880 -230 1900 -230 {lab=VDD}
N 2020 -230 2000 -230 {lab=STAGE2}
N 2000 -230 2000 30 {lab=STAGE2}
N 2000 30 2000 280 {lab=STAGE2}
N 2000 280 2020 280 {lab=STAGE2}
N 2060 -230 2080 -230 {lab=VDD}
N 2060 280 2080 280 {lab=VSS}
N 2060 -200 2060 30 {lab=OUT}
N 2060 30 2060 250 {lab=OUT}
N 2060 30 2200 30 {lab=OUT}
N 2480 -230 2460 -230 {lab=PD}
N 2460 -230 2460 130 {lab=PD}
N 2460 130 2460 280 {lab=PD}
N 2460 280 2480 280 {lab=PD}
N 2400 130 2460 130 {lab=PD}
N 2520 -230 2540 -230 {lab=VDD}
N 2520 280 2540 280 {lab=VSS}
N 2520 -200 2520 30 {lab=PDB}
N 2520 30 2520 250 {lab=PDB}
N 2520 30 2600 30 {lab=PDB}
N 2600 30 2660 30 {lab=PDB}
C {iopin.sym} 480 100 0 1 {name=p1 lab=INP}
C {iopin.sym} 480 200 0 1 {name=p2 lab=INN}
C {iopin.sym} 2200 30 0 0 {name=p3 lab=OUT}
C {iopin.sym} -200 -150 0 1 {name=p4 lab=IBIAS}
C {iopin.sym} 2400 130 0 1 {name=p5 lab=PD}
C {iopin.sym} -200 -320 0 1 {name=p6 lab=VDD}
C {iopin.sym} -200 360 0 1 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -230 0 0 {name=MP0 L=2 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 260 -230 0 0 {name=MP1 L=2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 260 280 0 0 {name=MN0 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 280 0 0 {name=MN1 L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 100 0 0 {name=MN2 L=2 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 100 0 1 {name=MN3 L=2 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -230 0 0 {name=MP2 L=2 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 -230 0 1 {name=MP3 L=2 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -230 0 1 {name=MP4 L=2 W=23 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 -230 0 0 {name=MP5 L=2 W=23 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -230 0 0 {name=MP8 L=2 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -230 0 0 {name=MP9 L=2 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1540 280 0 1 {name=MN4 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 280 0 0 {name=MN5 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2040 -230 0 0 {name=MP10 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2040 280 0 0 {name=MN6 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2500 -230 0 0 {name=MP11 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2500 280 0 0 {name=MN7 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -60 -230 0 0 {name=MP12 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 440 -230 0 0 {name=MP6 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -230 0 1 {name=MP7 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -230 0 0 {name=MP13 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 280 0 0 {name=MN8 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1340 280 0 0 {name=MN9 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -230 0 0 {name=l1 lab=PDB}
C {lab_pin.sym} -20 -230 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 140 -230 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 300 -230 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 300 280 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 400 280 0 0 {name=l7 lab=PD}
C {lab_pin.sym} 460 280 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 880 280 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 420 -230 0 0 {name=l10 lab=PDB}
C {lab_pin.sym} 480 -230 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 680 -230 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 1040 -230 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1300 -230 0 1 {name=l14 lab=PDB}
C {lab_pin.sym} 1240 -230 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 620 100 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 1100 100 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1540 -230 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 1740 -230 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1320 280 0 0 {name=l22 lab=PD}
C {lab_pin.sym} 1380 280 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1500 280 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 1740 280 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 1840 -230 0 0 {name=l26 lab=PDB}
C {lab_pin.sym} 1900 -230 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 2080 -230 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 2080 280 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 2540 -230 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 2540 280 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 2660 30 0 1 {name=l32 lab=PDB}
C {lab_wire.sym} 400 250 0 0 {name=l33 lab=VBN}
C {lab_wire.sym} 760 160 0 0 {name=l34 lab=TAIL}
C {lab_wire.sym} 600 10 0 0 {name=l35 lab=LEFT}
C {lab_wire.sym} 1120 10 0 1 {name=l36 lab=RIGHT}
C {lab_wire.sym} 1520 100 0 0 {name=l37 lab=MIRROR}
C {lab_wire.sym} 1800 30 0 0 {name=l38 lab=STAGE2}
