v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 1 {name=p1 lab=INP}
C {iopin.sym} -400 -280 0 1 {name=p2 lab=INN}
C {iopin.sym} -400 -260 0 1 {name=p3 lab=OUT}
C {iopin.sym} -400 -240 0 1 {name=p4 lab=VCM}
C {iopin.sym} -400 -220 0 1 {name=p5 lab=IBIAS}
C {iopin.sym} -400 -200 0 1 {name=p6 lab=PD}
C {iopin.sym} -400 -180 0 1 {name=p7 lab=VDD}
C {iopin.sym} -400 -160 0 1 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPB W=20 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {10 uA reference diode} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MPR W=20 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 30 0 1 {name=l5 lab=NB}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 280 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=VDD}
T {10 uA to nfet diode} 300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MNB W=8 L=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=NB}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=NB}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=VSS}
T {reference, L of MNSP} 560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 0 0 0 {name=MNAR W=60 L=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=AR}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=VCM}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=SR}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=VSS}
T {replica of MNAP, MNAN} 820 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MNER W=10 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=SR}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=PDB}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=VSS}
T {enable, copied in each amp} 1080 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 0 0 0 {name=MPLR W=32 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=l21 lab=AR}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=AR}
C {lab_pin.sym} 1320 -30 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=VDD}
T {AR near GP} 1340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MNAP W=60 L=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=GP}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=INP}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=SP}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=VSS}
T {sigma Vt 0.4 mV} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 0 {name=MNEP W=10 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l29 lab=SP}
C {lab_pin.sym} 240 200 0 0 {name=l30 lab=PDB}
C {lab_pin.sym} 280 230 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 280 200 0 1 {name=l32 lab=VSS}
T {matches MNER} 300 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 200 0 0 {name=MPLP W=32 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l33 lab=GP}
C {lab_pin.sym} 500 200 0 0 {name=l34 lab=AR}
C {lab_pin.sym} 540 170 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 540 200 0 1 {name=l36 lab=VDD}
T {load, copy of MPLR} 560 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 200 0 0 {name=MNAN W=60 L=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l37 lab=GN}
C {lab_pin.sym} 760 200 0 0 {name=l38 lab=INN}
C {lab_pin.sym} 800 230 0 1 {name=l39 lab=SN}
C {lab_pin.sym} 800 200 0 1 {name=l40 lab=VSS}
T {same as MNAP} 820 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MNEN W=10 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l41 lab=SN}
C {lab_pin.sym} 1020 200 0 0 {name=l42 lab=PDB}
C {lab_pin.sym} 1060 230 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1060 200 0 1 {name=l44 lab=VSS}
T {matches MNER} 1080 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 200 0 0 {name=MPLN W=32 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 230 0 1 {name=l45 lab=GN}
C {lab_pin.sym} 1280 200 0 0 {name=l46 lab=AR}
C {lab_pin.sym} 1320 170 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1320 200 0 1 {name=l48 lab=VDD}
T {load, copy of MPLR} 1340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CGP W=18 L=18 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l49 lab=GP}
C {lab_pin.sym} 0 430 0 0 {name=l50 lab=VSS}
T {inner loop UGF 19 MHz} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 400 0 0 {name=CGN W=18 L=18 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 260 370 0 0 {name=l51 lab=GN}
C {lab_pin.sym} 260 430 0 0 {name=l52 lab=VSS}
T {inner loop UGF 19 MHz} 300 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 400 0 0 {name=MNCP W=20 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l53 lab=DP}
C {lab_pin.sym} 500 400 0 0 {name=l54 lab=GP}
C {lab_pin.sym} 540 430 0 1 {name=l55 lab=INP}
C {lab_pin.sym} 540 400 0 1 {name=l56 lab=INP}
T {own p-well, no body effect} 560 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 400 0 0 {name=MNCN W=20 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l57 lab=Z}
C {lab_pin.sym} 760 400 0 0 {name=l58 lab=GN}
C {lab_pin.sym} 800 430 0 1 {name=l59 lab=INN}
C {lab_pin.sym} 800 400 0 1 {name=l60 lab=INN}
T {own p-well, no body effect} 820 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 400 0 0 {name=MNSP W=16 L=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l61 lab=INP}
C {lab_pin.sym} 1020 400 0 0 {name=l62 lab=NB}
C {lab_pin.sym} 1060 430 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1060 400 0 1 {name=l64 lab=VSS}
T {20 uA, low gm/Id} 1080 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=MNSN W=16 L=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l65 lab=INN}
C {lab_pin.sym} 1280 400 0 0 {name=l66 lab=NB}
C {lab_pin.sym} 1320 430 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1320 400 0 1 {name=l68 lab=VSS}
T {20 uA, low gm/Id} 1340 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MPMP1 W=50 L=1.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l69 lab=DP}
C {lab_pin.sym} -20 600 0 0 {name=l70 lab=DP}
C {lab_pin.sym} 20 570 0 1 {name=l71 lab=SP1}
C {lab_pin.sym} 20 600 0 1 {name=l72 lab=SP1}
T {own n-well, gm/Id 12} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 600 0 0 {name=MPMP2 W=50 L=1.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 630 0 1 {name=l73 lab=Z}
C {lab_pin.sym} 240 600 0 0 {name=l74 lab=DP}
C {lab_pin.sym} 280 570 0 1 {name=l75 lab=SP2}
C {lab_pin.sym} 280 600 0 1 {name=l76 lab=SP2}
T {own n-well, gm/Id 12} 300 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 600 0 0 {name=RMP1 W=2 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 570 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 520 630 0 0 {name=l78 lab=SP1}
C {lab_pin.sym} 500 600 0 0 {name=l79 lab=VSS}
T {degeneration, gm R 2} 560 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 600 0 0 {name=RMP2 W=2 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 570 0 0 {name=l80 lab=VDD}
C {lab_pin.sym} 780 630 0 0 {name=l81 lab=SP2}
C {lab_pin.sym} 760 600 0 0 {name=l82 lab=VSS}
T {degeneration, gm R 2} 820 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 600 0 0 {name=MPO W=64 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 630 0 1 {name=l83 lab=OUT}
C {lab_pin.sym} 1020 600 0 0 {name=l84 lab=Z}
C {lab_pin.sym} 1060 570 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1060 600 0 1 {name=l86 lab=VDD}
T {110 uA, Z near DP} 1080 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=MNO W=60 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 570 0 1 {name=l87 lab=OUT}
C {lab_pin.sym} 1280 600 0 0 {name=l88 lab=NB}
C {lab_pin.sym} 1320 630 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 1320 600 0 1 {name=l90 lab=VSS}
T {110 uA sink} 1340 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=RZ W=1 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 770 0 0 {name=l91 lab=Z}
C {lab_pin.sym} 0 830 0 0 {name=l92 lab=ZC}
C {lab_pin.sym} -20 800 0 0 {name=l93 lab=VSS}
T {nulling resistor} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 800 0 0 {name=CC W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 260 770 0 0 {name=l94 lab=ZC}
C {lab_pin.sym} 260 830 0 0 {name=l95 lab=OUT}
T {Miller, sets loop UGF} 300 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 800 0 0 {name=MPI W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 830 0 1 {name=l96 lab=PDB}
C {lab_pin.sym} 500 800 0 0 {name=l97 lab=PD}
C {lab_pin.sym} 540 770 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 540 800 0 1 {name=l99 lab=VDD}
T {long for low leakage} 560 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 800 0 0 {name=MNI W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l100 lab=PDB}
C {lab_pin.sym} 760 800 0 0 {name=l101 lab=PD}
C {lab_pin.sym} 800 830 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 800 800 0 1 {name=l103 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 800 0 0 {name=MPSB W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 830 0 1 {name=l104 lab=IBIAS}
C {lab_pin.sym} 1020 800 0 0 {name=l105 lab=PDB}
C {lab_pin.sym} 1060 770 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 1060 800 0 1 {name=l107 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 800 0 0 {name=MPSD W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 830 0 1 {name=l108 lab=DP}
C {lab_pin.sym} 1280 800 0 0 {name=l109 lab=PDB}
C {lab_pin.sym} 1320 770 0 1 {name=l110 lab=VDD}
C {lab_pin.sym} 1320 800 0 1 {name=l111 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MPSZ W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l112 lab=Z}
C {lab_pin.sym} -20 1000 0 0 {name=l113 lab=PDB}
C {lab_pin.sym} 20 970 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 20 1000 0 1 {name=l115 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 1000 0 0 {name=MNSB W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 970 0 1 {name=l116 lab=NB}
C {lab_pin.sym} 240 1000 0 0 {name=l117 lab=PD}
C {lab_pin.sym} 280 1030 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 280 1000 0 1 {name=l119 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 1000 0 0 {name=MPSR W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1030 0 1 {name=l120 lab=AR}
C {lab_pin.sym} 500 1000 0 0 {name=l121 lab=PDB}
C {lab_pin.sym} 540 970 0 1 {name=l122 lab=VDD}
C {lab_pin.sym} 540 1000 0 1 {name=l123 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 1000 0 0 {name=MNSGP W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 970 0 1 {name=l124 lab=GP}
C {lab_pin.sym} 760 1000 0 0 {name=l125 lab=PD}
C {lab_pin.sym} 800 1030 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 800 1000 0 1 {name=l127 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1000 0 0 {name=MNSGN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 970 0 1 {name=l128 lab=GN}
C {lab_pin.sym} 1020 1000 0 0 {name=l129 lab=PD}
C {lab_pin.sym} 1060 1030 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 1060 1000 0 1 {name=l131 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1000 0 0 {name=MNSO W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 970 0 1 {name=l132 lab=OUT}
C {lab_pin.sym} 1280 1000 0 0 {name=l133 lab=PD}
C {lab_pin.sym} 1320 1030 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 1320 1000 0 1 {name=l135 lab=VSS}
T {OUT to VSS in power-down} 1340 1040 0 0 0.2 0.2 {}
C {capa.sym} 0 1200 0 0 {name=CW1 value=5f m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l136 lab=DP}
C {lab_pin.sym} 0 1230 0 0 {name=l137 lab=VSS}
T {wire} 40 1240 0 0 0.2 0.2 {}
C {capa.sym} 260 1200 0 0 {name=CW2 value=5f m=1}
C {lab_pin.sym} 260 1170 0 0 {name=l138 lab=Z}
C {lab_pin.sym} 260 1230 0 0 {name=l139 lab=VSS}
T {wire} 300 1240 0 0 0.2 0.2 {}
C {capa.sym} 520 1200 0 0 {name=CW3 value=5f m=1}
C {lab_pin.sym} 520 1170 0 0 {name=l140 lab=GP}
C {lab_pin.sym} 520 1230 0 0 {name=l141 lab=VSS}
T {wire} 560 1240 0 0 0.2 0.2 {}
C {capa.sym} 780 1200 0 0 {name=CW4 value=5f m=1}
C {lab_pin.sym} 780 1170 0 0 {name=l142 lab=GN}
C {lab_pin.sym} 780 1230 0 0 {name=l143 lab=VSS}
T {wire} 820 1240 0 0 0.2 0.2 {}
C {capa.sym} 1040 1200 0 0 {name=CW5 value=10f m=1}
C {lab_pin.sym} 1040 1170 0 0 {name=l144 lab=NB}
C {lab_pin.sym} 1040 1230 0 0 {name=l145 lab=VSS}
T {wire} 1080 1240 0 0 0.2 0.2 {}
C {capa.sym} 1300 1200 0 0 {name=CW6 value=10f m=1}
C {lab_pin.sym} 1300 1170 0 0 {name=l146 lab=IBIAS}
C {lab_pin.sym} 1300 1230 0 0 {name=l147 lab=VSS}
T {wire} 1340 1240 0 0 0.2 0.2 {}
C {capa.sym} 0 1400 0 0 {name=CW7 value=10f m=1}
C {lab_pin.sym} 0 1370 0 0 {name=l148 lab=INP}
C {lab_pin.sym} 0 1430 0 0 {name=l149 lab=VSS}
T {wire} 40 1440 0 0 0.2 0.2 {}
C {capa.sym} 260 1400 0 0 {name=CW8 value=10f m=1}
C {lab_pin.sym} 260 1370 0 0 {name=l150 lab=INN}
C {lab_pin.sym} 260 1430 0 0 {name=l151 lab=VSS}
T {wire} 300 1440 0 0 0.2 0.2 {}
C {capa.sym} 520 1400 0 0 {name=CW9 value=10f m=1}
C {lab_pin.sym} 520 1370 0 0 {name=l152 lab=OUT}
C {lab_pin.sym} 520 1430 0 0 {name=l153 lab=VSS}
T {wire} 560 1440 0 0 0.2 0.2 {}
C {capa.sym} 780 1400 0 0 {name=CW10 value=5f m=1}
C {lab_pin.sym} 780 1370 0 0 {name=l154 lab=SP1}
C {lab_pin.sym} 780 1430 0 0 {name=l155 lab=VSS}
T {wire} 820 1440 0 0 0.2 0.2 {}
C {capa.sym} 1040 1400 0 0 {name=CW11 value=5f m=1}
C {lab_pin.sym} 1040 1370 0 0 {name=l156 lab=SP2}
C {lab_pin.sym} 1040 1430 0 0 {name=l157 lab=VSS}
T {wire} 1080 1440 0 0 0.2 0.2 {}
