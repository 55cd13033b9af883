v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 1 {name=p1 lab=V1P}
C {iopin.sym} -400 -280 0 1 {name=p2 lab=V1N}
C {iopin.sym} -400 -260 0 1 {name=p3 lab=GP}
C {iopin.sym} -400 -240 0 1 {name=p4 lab=GN}
C {iopin.sym} -400 -220 0 1 {name=p5 lab=VC1}
C {iopin.sym} -400 -200 0 1 {name=p6 lab=VC2}
C {iopin.sym} -400 -180 0 1 {name=p7 lab=INP}
C {iopin.sym} -400 -160 0 1 {name=p8 lab=INN}
C {iopin.sym} -400 -140 0 1 {name=p9 lab=OUT}
C {iopin.sym} -400 -120 0 1 {name=p10 lab=VCM}
C {iopin.sym} -400 -100 0 1 {name=p11 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=4 L=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=V1P}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=GP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=INP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VCM}
T {K 170 uA/V2, long for matching} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 0 0 0 {name=M2 W=4 L=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=V1N}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=GN}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=INP}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=VCM}
T {same as M1} 300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=M3 W=4 L=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=V1P}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=GN}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=INN}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=VCM}
T {same as M1} 560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 0 0 0 {name=M4 W=4 L=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=V1N}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=GP}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=INN}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=VCM}
T {same as M1} 820 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 0 0 0 {name=M5 W=4 L=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=OUT}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=VC1}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=INP}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=VCM}
T {feedback, same as M1} 1080 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 0 0 0 {name=M6 W=4 L=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=OUT}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=VC2}
C {lab_pin.sym} 1320 30 0 1 {name=l23 lab=INN}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=VCM}
T {feedback, same as M1} 1340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MD W=4 L=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=INP}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=INN}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=VCM}
T {dummy, off, loads both inputs alike} 40 240 0 0 0.2 0.2 {}
C {capa.sym} 260 200 0 0 {name=CW1 value=5f m=1}
C {lab_pin.sym} 260 170 0 0 {name=l29 lab=INP}
C {lab_pin.sym} 260 230 0 0 {name=l30 lab=VSS}
T {wire} 300 240 0 0 0.2 0.2 {}
C {capa.sym} 520 200 0 0 {name=CW2 value=5f m=1}
C {lab_pin.sym} 520 170 0 0 {name=l31 lab=INN}
C {lab_pin.sym} 520 230 0 0 {name=l32 lab=VSS}
T {wire} 560 240 0 0 0.2 0.2 {}
C {capa.sym} 780 200 0 0 {name=CW3 value=5f m=1}
C {lab_pin.sym} 780 170 0 0 {name=l33 lab=OUT}
C {lab_pin.sym} 780 230 0 0 {name=l34 lab=VSS}
T {wire} 820 240 0 0 0.2 0.2 {}
