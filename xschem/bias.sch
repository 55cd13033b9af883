v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 1 {name=p1 lab=IREF}
C {iopin.sym} -400 -280 0 1 {name=p2 lab=PD}
C {iopin.sym} -400 -260 0 1 {name=p3 lab=VCM}
C {iopin.sym} -400 -240 0 1 {name=p4 lab=VC}
C {iopin.sym} -400 -220 0 1 {name=p5 lab=VC1}
C {iopin.sym} -400 -200 0 1 {name=p6 lab=VC2}
C {iopin.sym} -400 -180 0 1 {name=p7 lab=VCARCM}
C {iopin.sym} -400 -160 0 1 {name=p8 lab=VTH}
C {iopin.sym} -400 -140 0 1 {name=p9 lab=IB_OTRA}
C {iopin.sym} -400 -120 0 1 {name=p10 lab=IB_ADDER}
C {iopin.sym} -400 -100 0 1 {name=p11 lab=IB_COMP}
C {iopin.sym} -400 -80 0 1 {name=p12 lab=VDD}
C {iopin.sym} -400 -60 0 1 {name=p13 lab=VSS}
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
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MSWREF W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=IREF}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=PDB}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=NG}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=VSS}
T {opens IREF in PD} 560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MREF W=5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=NG}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=NG}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=VSS}
T {10 uA, Vov 0.15 V} 820 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MPDNG W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=NG}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=PD}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=VSS}
T {PD pull-down} 1080 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MNP W=5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=PB}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=NG}
C {lab_pin.sym} 1320 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=VSS}
T {feeds pfet master} 1340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNO W=5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=IB_OTRA}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=NG}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=VSS}
T {10 uA sink} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 0 {name=MNA W=5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l29 lab=IB_ADDER}
C {lab_pin.sym} 240 200 0 0 {name=l30 lab=NG}
C {lab_pin.sym} 280 230 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 280 200 0 1 {name=l32 lab=VSS}
T {10 uA sink} 300 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=MNC W=5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l33 lab=IB_COMP}
C {lab_pin.sym} 500 200 0 0 {name=l34 lab=NG}
C {lab_pin.sym} 540 230 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 540 200 0 1 {name=l36 lab=VSS}
T {10 uA sink} 560 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=MNR1 W=5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l37 lab=VCARREP}
C {lab_pin.sym} 760 200 0 0 {name=l38 lab=NG}
C {lab_pin.sym} 800 230 0 1 {name=l39 lab=NS1}
C {lab_pin.sym} 800 200 0 1 {name=l40 lab=VSS}
T {4 in series, about 2 uA} 820 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MNR2 W=5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l41 lab=NS1}
C {lab_pin.sym} 1020 200 0 0 {name=l42 lab=NG}
C {lab_pin.sym} 1060 230 0 1 {name=l43 lab=NS2}
C {lab_pin.sym} 1060 200 0 1 {name=l44 lab=VSS}
T {series unit} 1080 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MNR3 W=5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l45 lab=NS2}
C {lab_pin.sym} 1280 200 0 0 {name=l46 lab=NG}
C {lab_pin.sym} 1320 230 0 1 {name=l47 lab=NS3}
C {lab_pin.sym} 1320 200 0 1 {name=l48 lab=VSS}
T {series unit} 1340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNR4 W=5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=NS3}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=NG}
C {lab_pin.sym} 20 430 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=VSS}
T {series unit} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 400 0 0 {name=MPB W=16 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 430 0 1 {name=l53 lab=PBD}
C {lab_pin.sym} 240 400 0 0 {name=l54 lab=PB}
C {lab_pin.sym} 280 370 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 280 400 0 1 {name=l56 lab=VDD}
T {pfet master, 10 uA} 300 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 400 0 0 {name=RPB W=1 L=183.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 370 0 0 {name=l57 lab=PBD}
C {lab_pin.sym} 520 430 0 0 {name=l58 lab=PB}
C {lab_pin.sym} 500 400 0 0 {name=l59 lab=VSS}
T {drops master Vds to the feeds' level} 560 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 400 0 0 {name=MPUPB W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 430 0 1 {name=l60 lab=PB}
C {lab_pin.sym} 760 400 0 0 {name=l61 lab=PDB}
C {lab_pin.sym} 800 370 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 800 400 0 1 {name=l63 lab=VDD}
T {PD pull-up} 820 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 400 0 0 {name=MPL W=16 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 430 0 1 {name=l64 lab=VC2}
C {lab_pin.sym} 1020 400 0 0 {name=l65 lab=PB}
C {lab_pin.sym} 1060 370 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 1060 400 0 1 {name=l67 lab=VDD}
T {ladder feed, Vdsat 0.13 V} 1080 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 400 0 0 {name=MPT W=16 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 430 0 1 {name=l68 lab=VTH}
C {lab_pin.sym} 1280 400 0 0 {name=l69 lab=PB}
C {lab_pin.sym} 1320 370 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 1320 400 0 1 {name=l71 lab=VDD}
T {VTH leg feed, 10 uA} 1340 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNI1 W=5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l72 lab=PIR}
C {lab_pin.sym} -20 600 0 0 {name=l73 lab=NG}
C {lab_pin.sym} 20 630 0 1 {name=l74 lab=NI1}
C {lab_pin.sym} 20 600 0 1 {name=l75 lab=VSS}
T {copy of replica sink} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 600 0 0 {name=MNI2 W=5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 570 0 1 {name=l76 lab=NI1}
C {lab_pin.sym} 240 600 0 0 {name=l77 lab=NG}
C {lab_pin.sym} 280 630 0 1 {name=l78 lab=NI2}
C {lab_pin.sym} 280 600 0 1 {name=l79 lab=VSS}
T {series unit} 300 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=MNI3 W=5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l80 lab=NI2}
C {lab_pin.sym} 500 600 0 0 {name=l81 lab=NG}
C {lab_pin.sym} 540 630 0 1 {name=l82 lab=NI3}
C {lab_pin.sym} 540 600 0 1 {name=l83 lab=VSS}
T {series unit} 560 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 600 0 0 {name=MNI4 W=5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l84 lab=NI3}
C {lab_pin.sym} 760 600 0 0 {name=l85 lab=NG}
C {lab_pin.sym} 800 630 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 800 600 0 1 {name=l87 lab=VSS}
T {series unit} 820 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 600 0 0 {name=MPIR W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 630 0 1 {name=l88 lab=PIR}
C {lab_pin.sym} 1020 600 0 0 {name=l89 lab=PIR}
C {lab_pin.sym} 1060 570 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 1060 600 0 1 {name=l91 lab=VDD}
T {1:1 with MPI} 1080 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=MPUPIR W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 630 0 1 {name=l92 lab=PIR}
C {lab_pin.sym} 1280 600 0 0 {name=l93 lab=PDB}
C {lab_pin.sym} 1320 570 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 1320 600 0 1 {name=l95 lab=VDD}
T {PD pull-up} 1340 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPI W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l96 lab=VC}
C {lab_pin.sym} -20 800 0 0 {name=l97 lab=PIR}
C {lab_pin.sym} 20 770 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 20 800 0 1 {name=l99 lab=VDD}
T {returns replica current to VC} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 800 0 0 {name=RA1 W=1 L=14.22 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 770 0 0 {name=l100 lab=VC2}
C {lab_pin.sym} 260 830 0 0 {name=l101 lab=RA12}
C {lab_pin.sym} 240 800 0 0 {name=l102 lab=VSS}
T {5k unit} 300 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 800 0 0 {name=RA2 W=1 L=14.22 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 770 0 0 {name=l103 lab=RA12}
C {lab_pin.sym} 520 830 0 0 {name=l104 lab=VC}
C {lab_pin.sym} 500 800 0 0 {name=l105 lab=VSS}
T {VC2 - VC 10k} 560 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 800 0 0 {name=RB1 W=1 L=14.22 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 770 0 0 {name=l106 lab=VC}
C {lab_pin.sym} 780 830 0 0 {name=l107 lab=RB12}
C {lab_pin.sym} 760 800 0 0 {name=l108 lab=VSS}
T {5k unit} 820 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 800 0 0 {name=RB2 W=1 L=14.22 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 770 0 0 {name=l109 lab=RB12}
C {lab_pin.sym} 1040 830 0 0 {name=l110 lab=RB23}
C {lab_pin.sym} 1020 800 0 0 {name=l111 lab=VSS}
T {5k unit} 1080 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 800 0 0 {name=RB3 W=1 L=14.22 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 770 0 0 {name=l112 lab=RB23}
C {lab_pin.sym} 1300 830 0 0 {name=l113 lab=VC1}
C {lab_pin.sym} 1280 800 0 0 {name=l114 lab=VSS}
T {VC - VC1 15k} 1340 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=MREP W=7.5 L=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l115 lab=VC1}
C {lab_pin.sym} -20 1000 0 0 {name=l116 lab=VC1}
C {lab_pin.sym} 20 1030 0 1 {name=l117 lab=VCM}
C {lab_pin.sym} 20 1000 0 1 {name=l118 lab=VCM}
T {core L, Vov 0.25 V at tt} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 1000 0 0 {name=RM1 W=1 L=21.92 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 970 0 0 {name=l119 lab=VCM}
C {lab_pin.sym} 260 1030 0 0 {name=l120 lab=RM12}
C {lab_pin.sym} 240 1000 0 0 {name=l121 lab=VSS}
T {2 legs x 45k} 300 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 1000 0 0 {name=RM2 W=1 L=21.92 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 970 0 0 {name=l122 lab=RM12}
C {lab_pin.sym} 520 1030 0 0 {name=l123 lab=RM23}
C {lab_pin.sym} 500 1000 0 0 {name=l124 lab=VSS}
T {7.5k unit} 560 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 1000 0 0 {name=RM3 W=1 L=21.92 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 970 0 0 {name=l125 lab=RM23}
C {lab_pin.sym} 780 1030 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 760 1000 0 0 {name=l127 lab=VSS}
T {7.5k unit} 820 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 1000 0 0 {name=RT10 W=1 L=8.07 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 970 0 0 {name=l128 lab=VTH}
C {lab_pin.sym} 1040 1030 0 0 {name=l129 lab=RT9}
C {lab_pin.sym} 1020 1000 0 0 {name=l130 lab=VSS}
T {VCM + 0.30 V at the top} 1080 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 1000 0 0 {name=RT9 W=1 L=8.07 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 970 0 0 {name=l131 lab=RT9}
C {lab_pin.sym} 1300 1030 0 0 {name=l132 lab=RT8}
C {lab_pin.sym} 1280 1000 0 0 {name=l133 lab=VSS}
T {3k unit} 1340 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=RT8 W=1 L=8.07 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1170 0 0 {name=l134 lab=RT8}
C {lab_pin.sym} 0 1230 0 0 {name=l135 lab=RT7}
C {lab_pin.sym} -20 1200 0 0 {name=l136 lab=VSS}
T {3k unit} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 1200 0 0 {name=RT7 W=1 L=8.07 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 1170 0 0 {name=l137 lab=RT7}
C {lab_pin.sym} 260 1230 0 0 {name=l138 lab=RT6}
C {lab_pin.sym} 240 1200 0 0 {name=l139 lab=VSS}
T {3k unit} 300 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 1200 0 0 {name=RT6 W=1 L=8.07 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 1170 0 0 {name=l140 lab=RT6}
C {lab_pin.sym} 520 1230 0 0 {name=l141 lab=RT5}
C {lab_pin.sym} 500 1200 0 0 {name=l142 lab=VSS}
T {3k unit} 560 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 1200 0 0 {name=RT5 W=1 L=8.07 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 1170 0 0 {name=l143 lab=RT5}
C {lab_pin.sym} 780 1230 0 0 {name=l144 lab=RT4}
C {lab_pin.sym} 760 1200 0 0 {name=l145 lab=VSS}
T {3k unit} 820 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 1200 0 0 {name=RT4 W=1 L=8.07 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 1170 0 0 {name=l146 lab=RT4}
C {lab_pin.sym} 1040 1230 0 0 {name=l147 lab=RT3}
C {lab_pin.sym} 1020 1200 0 0 {name=l148 lab=VSS}
T {3k unit} 1080 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 1200 0 0 {name=RT3 W=1 L=8.07 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 1170 0 0 {name=l149 lab=RT3}
C {lab_pin.sym} 1300 1230 0 0 {name=l150 lab=RT2}
C {lab_pin.sym} 1280 1200 0 0 {name=l151 lab=VSS}
T {3k unit} 1340 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1400 0 0 {name=RT2 W=1 L=8.07 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1370 0 0 {name=l152 lab=RT2}
C {lab_pin.sym} 0 1430 0 0 {name=l153 lab=RT1}
C {lab_pin.sym} -20 1400 0 0 {name=l154 lab=VSS}
T {3k unit} 40 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 1400 0 0 {name=RT1 W=1 L=8.07 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 1370 0 0 {name=l155 lab=RT1}
C {lab_pin.sym} 260 1430 0 0 {name=l156 lab=VCM}
C {lab_pin.sym} 240 1400 0 0 {name=l157 lab=VSS}
T {3k unit} 300 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1400 0 0 {name=MFR W=8.5 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1430 0 1 {name=l158 lab=VCARREP}
C {lab_pin.sym} 500 1400 0 0 {name=l159 lab=VCARREP}
C {lab_pin.sym} 540 1370 0 1 {name=l160 lab=VC}
C {lab_pin.sym} 540 1400 0 1 {name=l161 lab=VC}
T {follower density, 1/8 W} 560 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1400 0 0 {name=MPTAIL W=16 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1430 0 1 {name=l162 lab=TAIL}
C {lab_pin.sym} 760 1400 0 0 {name=l163 lab=PB}
C {lab_pin.sym} 800 1370 0 1 {name=l164 lab=VDD}
C {lab_pin.sym} 800 1400 0 1 {name=l165 lab=VDD}
T {buffer tail, 10 uA} 820 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1400 0 0 {name=MPINP W=20 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1430 0 1 {name=l166 lab=MIR}
C {lab_pin.sym} 1020 1400 0 0 {name=l167 lab=VCARREP}
C {lab_pin.sym} 1060 1370 0 1 {name=l168 lab=TAIL}
C {lab_pin.sym} 1060 1400 0 1 {name=l169 lab=TAIL}
T {weak inversion pair} 1080 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1400 0 0 {name=MPINN W=20 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1430 0 1 {name=l170 lab=VCARCM}
C {lab_pin.sym} 1280 1400 0 0 {name=l171 lab=VCARCM}
C {lab_pin.sym} 1320 1370 0 1 {name=l172 lab=TAIL}
C {lab_pin.sym} 1320 1400 0 1 {name=l173 lab=TAIL}
T {weak inversion pair} 1340 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MNMIR W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l174 lab=MIR}
C {lab_pin.sym} -20 1600 0 0 {name=l175 lab=MIR}
C {lab_pin.sym} 20 1630 0 1 {name=l176 lab=VSS}
C {lab_pin.sym} 20 1600 0 1 {name=l177 lab=VSS}
T {mirror load} 40 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1600 0 0 {name=MNOUT W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1570 0 1 {name=l178 lab=VCARCM}
C {lab_pin.sym} 240 1600 0 0 {name=l179 lab=MIR}
C {lab_pin.sym} 280 1630 0 1 {name=l180 lab=VSS}
C {lab_pin.sym} 280 1600 0 1 {name=l181 lab=VSS}
T {mirror load} 300 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1600 0 0 {name=CCAR W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 520 1570 0 0 {name=l182 lab=VCARCM}
C {lab_pin.sym} 520 1630 0 0 {name=l183 lab=VSS}
T {0.8 pF, keeps the buffer stable with no user capacitor} 560 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1600 0 0 {name=MPDMIR W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1570 0 1 {name=l184 lab=MIR}
C {lab_pin.sym} 760 1600 0 0 {name=l185 lab=PD}
C {lab_pin.sym} 800 1630 0 1 {name=l186 lab=VSS}
C {lab_pin.sym} 800 1600 0 1 {name=l187 lab=VSS}
T {PD pull-down} 820 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1600 0 0 {name=MPDREP W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 1 {name=l188 lab=VCARREP}
C {lab_pin.sym} 1020 1600 0 0 {name=l189 lab=PD}
C {lab_pin.sym} 1060 1630 0 1 {name=l190 lab=VSS}
C {lab_pin.sym} 1060 1600 0 1 {name=l191 lab=VSS}
T {PD pull-down} 1080 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1600 0 0 {name=MPDVC1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1570 0 1 {name=l192 lab=VC1}
C {lab_pin.sym} 1280 1600 0 0 {name=l193 lab=PD}
C {lab_pin.sym} 1320 1630 0 1 {name=l194 lab=VSS}
C {lab_pin.sym} 1320 1600 0 1 {name=l195 lab=VSS}
T {PD pull-down} 1340 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MPDCAR W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l196 lab=VCARCM}
C {lab_pin.sym} -20 1800 0 0 {name=l197 lab=PD}
C {lab_pin.sym} 20 1830 0 1 {name=l198 lab=VSS}
C {lab_pin.sym} 20 1800 0 1 {name=l199 lab=VSS}
T {PD pull-down} 40 1840 0 0 0.2 0.2 {}
C {capa.sym} 260 1800 0 0 {name=CNG value=5f m=1}
C {lab_pin.sym} 260 1770 0 0 {name=l200 lab=NG}
C {lab_pin.sym} 260 1830 0 0 {name=l201 lab=VSS}
T {wire} 300 1840 0 0 0.2 0.2 {}
C {capa.sym} 520 1800 0 0 {name=CPB value=10f m=1}
C {lab_pin.sym} 520 1770 0 0 {name=l202 lab=PB}
C {lab_pin.sym} 520 1830 0 0 {name=l203 lab=VSS}
T {wire} 560 1840 0 0 0.2 0.2 {}
C {capa.sym} 780 1800 0 0 {name=CPDB value=5f m=1}
C {lab_pin.sym} 780 1770 0 0 {name=l204 lab=PDB}
C {lab_pin.sym} 780 1830 0 0 {name=l205 lab=VSS}
T {wire} 820 1840 0 0 0.2 0.2 {}
