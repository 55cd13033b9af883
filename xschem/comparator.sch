v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS} 0 -300 0 0 0.4 0.4 {}
T {FIRST STAGE} 600 -300 0 0 0.4 0.4 {}
T {SECOND STAGE} 1400 -300 0 0 0.4 0.4 {}
T {OUTPUT AND POWER-DOWN} 2000 -300 0 0 0.4 0.4 {}
T {reference diode, 10 uA} 40 -20 0 0 0.2 0.2 {}
T {narrow W, about 1.6 uA} 240 -20 0 0 0.2 0.2 {}
T {pfet to nfet, long L} 240 180 0 0 0.2 0.2 {}
T {2x, tail 3.3 uA} 240 380 0 0 0.2 0.2 {}
T {lvt pair near weak inversion
keeps TAIL up at 0.55 V CM.
L 2 limits DIBL across the pair.} 640 180 0 0 0.2 0.2 {}
T {lvt diodes, weak inversion} 640 -20 0 0 0.2 0.2 {}
T {cross pair, 1.44x diode, sets hysteresis.
L 2 keeps the off-side device saturated
so the ratio holds over corners.} 1040 -20 0 0 0.2 0.2 {}
T {copies of the diodes} 1440 -20 0 0 0.2 0.2 {}
T {mirror, 1:1} 1440 180 0 0 0.2 0.2 {}
T {hvt pfet, PD leakage} 2040 -20 0 0 0.2 0.2 {}
T {PDB inverter, hvt pfet} 2240 -20 0 0 0.2 0.2 {}
T {PD clamps} 2040 380 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 1 {name=p1 lab=INP}
C {iopin.sym} -300 -170 0 1 {name=p2 lab=INN}
C {iopin.sym} -300 -140 0 1 {name=p3 lab=OUT}
C {iopin.sym} -300 -110 0 1 {name=p4 lab=IBIAS}
C {iopin.sym} -300 -80 0 1 {name=p5 lab=PD}
C {iopin.sym} -300 -50 0 1 {name=p6 lab=VDD}
C {iopin.sym} -300 -20 0 1 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP0 L=2 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IBIAS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP1 L=2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=VBN}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=IBIAS}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN0 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l9 lab=VBN}
C {lab_pin.sym} 220 230 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 180 200 0 0 {name=l11 lab=VBN}
C {lab_pin.sym} 220 200 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MN1 L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l13 lab=TAIL}
C {lab_pin.sym} 220 430 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 180 400 0 0 {name=l15 lab=VBN}
C {lab_pin.sym} 220 400 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=MN2 L=2 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l17 lab=LEFT}
C {lab_pin.sym} 620 230 0 0 {name=l18 lab=TAIL}
C {lab_pin.sym} 580 200 0 0 {name=l19 lab=INP}
C {lab_pin.sym} 620 200 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=MN3 L=2 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l21 lab=RIGHT}
C {lab_pin.sym} 820 230 0 0 {name=l22 lab=TAIL}
C {lab_pin.sym} 780 200 0 0 {name=l23 lab=INN}
C {lab_pin.sym} 820 200 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MP2 L=2 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 620 30 0 0 {name=l26 lab=LEFT}
C {lab_pin.sym} 580 0 0 0 {name=l27 lab=LEFT}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MP3 L=2 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 820 30 0 0 {name=l30 lab=RIGHT}
C {lab_pin.sym} 780 0 0 0 {name=l31 lab=RIGHT}
C {lab_pin.sym} 820 0 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MP4 L=2 W=23 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1020 30 0 0 {name=l34 lab=LEFT}
C {lab_pin.sym} 980 0 0 0 {name=l35 lab=RIGHT}
C {lab_pin.sym} 1020 0 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MP5 L=2 W=23 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 1220 30 0 0 {name=l38 lab=RIGHT}
C {lab_pin.sym} 1180 0 0 0 {name=l39 lab=LEFT}
C {lab_pin.sym} 1220 0 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=MP8 L=2 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1420 30 0 0 {name=l42 lab=MIRROR}
C {lab_pin.sym} 1380 0 0 0 {name=l43 lab=LEFT}
C {lab_pin.sym} 1420 0 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MP9 L=2 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1620 30 0 0 {name=l46 lab=STAGE2}
C {lab_pin.sym} 1580 0 0 0 {name=l47 lab=RIGHT}
C {lab_pin.sym} 1620 0 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MN4 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l49 lab=MIRROR}
C {lab_pin.sym} 1420 230 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 1380 200 0 0 {name=l51 lab=MIRROR}
C {lab_pin.sym} 1420 200 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MN5 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l53 lab=STAGE2}
C {lab_pin.sym} 1620 230 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 1580 200 0 0 {name=l55 lab=MIRROR}
C {lab_pin.sym} 1620 200 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 0 0 0 {name=MP10 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 2020 30 0 0 {name=l58 lab=OUT}
C {lab_pin.sym} 1980 0 0 0 {name=l59 lab=STAGE2}
C {lab_pin.sym} 2020 0 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MN6 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l61 lab=OUT}
C {lab_pin.sym} 2020 230 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 1980 200 0 0 {name=l63 lab=STAGE2}
C {lab_pin.sym} 2020 200 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2200 0 0 0 {name=MP11 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 2220 30 0 0 {name=l66 lab=PDB}
C {lab_pin.sym} 2180 0 0 0 {name=l67 lab=PD}
C {lab_pin.sym} 2220 0 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=MN7 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 170 0 0 {name=l69 lab=PDB}
C {lab_pin.sym} 2220 230 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 2180 200 0 0 {name=l71 lab=PD}
C {lab_pin.sym} 2220 200 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 500 0 0 {name=MP12 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 470 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 2020 530 0 0 {name=l74 lab=IBIAS}
C {lab_pin.sym} 1980 500 0 0 {name=l75 lab=PDB}
C {lab_pin.sym} 2020 500 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 500 0 0 {name=MP6 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 470 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 2220 530 0 0 {name=l78 lab=LEFT}
C {lab_pin.sym} 2180 500 0 0 {name=l79 lab=PDB}
C {lab_pin.sym} 2220 500 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 500 0 0 {name=MP7 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 470 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 2420 530 0 0 {name=l82 lab=RIGHT}
C {lab_pin.sym} 2380 500 0 0 {name=l83 lab=PDB}
C {lab_pin.sym} 2420 500 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 500 0 0 {name=MP13 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 470 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 2620 530 0 0 {name=l86 lab=STAGE2}
C {lab_pin.sym} 2580 500 0 0 {name=l87 lab=PDB}
C {lab_pin.sym} 2620 500 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 700 0 0 {name=MN8 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 670 0 0 {name=l89 lab=VBN}
C {lab_pin.sym} 2220 730 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 2180 700 0 0 {name=l91 lab=PD}
C {lab_pin.sym} 2220 700 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 700 0 0 {name=MN9 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 670 0 0 {name=l93 lab=MIRROR}
C {lab_pin.sym} 2420 730 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 2380 700 0 0 {name=l95 lab=PD}
C {lab_pin.sym} 2420 700 0 0 {name=l96 lab=VSS}
T {wire} 0 880 0 0 0.3 0.3 {}
C {capa.sym} 0 1000 0 0 {name=C1 m=1 value=5f}
C {lab_pin.sym} 0 970 0 0 {name=l97 lab=IBIAS}
C {lab_pin.sym} 0 1030 0 0 {name=l98 lab=VSS}
C {capa.sym} 150 1000 0 0 {name=C2 m=1 value=3f}
C {lab_pin.sym} 150 970 0 0 {name=l99 lab=VBN}
C {lab_pin.sym} 150 1030 0 0 {name=l100 lab=VSS}
C {capa.sym} 300 1000 0 0 {name=C3 m=1 value=3f}
C {lab_pin.sym} 300 970 0 0 {name=l101 lab=TAIL}
C {lab_pin.sym} 300 1030 0 0 {name=l102 lab=VSS}
C {capa.sym} 450 1000 0 0 {name=C4 m=1 value=3f}
C {lab_pin.sym} 450 970 0 0 {name=l103 lab=LEFT}
C {lab_pin.sym} 450 1030 0 0 {name=l104 lab=VSS}
C {capa.sym} 600 1000 0 0 {name=C5 m=1 value=3f}
C {lab_pin.sym} 600 970 0 0 {name=l105 lab=RIGHT}
C {lab_pin.sym} 600 1030 0 0 {name=l106 lab=VSS}
C {capa.sym} 750 1000 0 0 {name=C6 m=1 value=2f}
C {lab_pin.sym} 750 970 0 0 {name=l107 lab=MIRROR}
C {lab_pin.sym} 750 1030 0 0 {name=l108 lab=VSS}
C {capa.sym} 900 1000 0 0 {name=C7 m=1 value=2f}
C {lab_pin.sym} 900 970 0 0 {name=l109 lab=STAGE2}
C {lab_pin.sym} 900 1030 0 0 {name=l110 lab=VSS}
C {capa.sym} 1050 1000 0 0 {name=C8 m=1 value=3f}
C {lab_pin.sym} 1050 970 0 0 {name=l111 lab=PDB}
C {lab_pin.sym} 1050 1030 0 0 {name=l112 lab=VSS}
