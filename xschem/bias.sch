v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 1 {name=p1 lab=IREF}
C {iopin.sym} -300 -380 0 1 {name=p2 lab=PD}
C {iopin.sym} -300 -360 0 1 {name=p3 lab=VCM}
C {iopin.sym} -300 -340 0 1 {name=p4 lab=VC}
C {iopin.sym} -300 -320 0 1 {name=p5 lab=VC1}
C {iopin.sym} -300 -300 0 1 {name=p6 lab=VC2}
C {iopin.sym} -300 -280 0 1 {name=p7 lab=VCARCM}
C {iopin.sym} -300 -260 0 1 {name=p8 lab=VTH}
C {iopin.sym} -300 -240 0 1 {name=p9 lab=IB_OTRA}
C {iopin.sym} -300 -220 0 1 {name=p10 lab=IB_ADDER}
C {iopin.sym} -300 -200 0 1 {name=p11 lab=IB_COMP}
C {iopin.sym} -300 -180 0 1 {name=p12 lab=VDD}
C {iopin.sym} -300 -160 0 1 {name=p13 lab=VSS}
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
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MSWREF L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l9 lab=IREF}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=PDB}
C {lab_pin.sym} 520 30 0 1 {name=l11 lab=NG}
C {lab_pin.sym} 520 0 0 1 {name=l12 lab=VSS}
T {opens IREF in PD} 440 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 0 0 0 {name=MREF L=2 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -30 0 1 {name=l13 lab=NG}
C {lab_pin.sym} 730 0 0 0 {name=l14 lab=NG}
C {lab_pin.sym} 770 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 770 0 0 1 {name=l16 lab=VSS}
T {10 uA, Vov 0.15 V} 690 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MPDNG L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l17 lab=NG}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=PD}
C {lab_pin.sym} 1020 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l20 lab=VSS}
T {PD pull-down} 940 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 0 0 0 {name=MNP L=2 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -30 0 1 {name=l21 lab=PB}
C {lab_pin.sym} 1230 0 0 0 {name=l22 lab=NG}
C {lab_pin.sym} 1270 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1270 0 0 1 {name=l24 lab=VSS}
T {feeds pfet master} 1190 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MNO L=2 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l25 lab=IB_OTRA}
C {lab_pin.sym} 1480 0 0 0 {name=l26 lab=NG}
C {lab_pin.sym} 1520 30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l28 lab=VSS}
T {10 uA sink} 1440 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 0 0 0 {name=MNA L=2 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 -30 0 1 {name=l29 lab=IB_ADDER}
C {lab_pin.sym} 1730 0 0 0 {name=l30 lab=NG}
C {lab_pin.sym} 1770 30 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1770 0 0 1 {name=l32 lab=VSS}
T {10 uA sink} 1690 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MNC L=2 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l33 lab=IB_COMP}
C {lab_pin.sym} -20 250 0 0 {name=l34 lab=NG}
C {lab_pin.sym} 20 280 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 250 0 1 {name=l36 lab=VSS}
T {10 uA sink} -60 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 250 0 0 {name=MNR1 L=2 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 220 0 1 {name=l37 lab=VCARREP}
C {lab_pin.sym} 230 250 0 0 {name=l38 lab=NG}
C {lab_pin.sym} 270 280 0 1 {name=l39 lab=NS1}
C {lab_pin.sym} 270 250 0 1 {name=l40 lab=VSS}
T {4 in series, about 2 uA} 190 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 250 0 0 {name=MNR2 L=2 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 220 0 1 {name=l41 lab=NS1}
C {lab_pin.sym} 480 250 0 0 {name=l42 lab=NG}
C {lab_pin.sym} 520 280 0 1 {name=l43 lab=NS2}
C {lab_pin.sym} 520 250 0 1 {name=l44 lab=VSS}
T {series unit} 440 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 250 0 0 {name=MNR3 L=2 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 220 0 1 {name=l45 lab=NS2}
C {lab_pin.sym} 730 250 0 0 {name=l46 lab=NG}
C {lab_pin.sym} 770 280 0 1 {name=l47 lab=NS3}
C {lab_pin.sym} 770 250 0 1 {name=l48 lab=VSS}
T {series unit} 690 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 250 0 0 {name=MNR4 L=2 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 220 0 1 {name=l49 lab=NS3}
C {lab_pin.sym} 980 250 0 0 {name=l50 lab=NG}
C {lab_pin.sym} 1020 280 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1020 250 0 1 {name=l52 lab=VSS}
T {series unit} 940 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 250 0 0 {name=MPB L=1 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 280 0 1 {name=l53 lab=PBD}
C {lab_pin.sym} 1230 250 0 0 {name=l54 lab=PB}
C {lab_pin.sym} 1270 220 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1270 250 0 1 {name=l56 lab=VDD}
T {pfet master, 10 uA} 1190 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 250 0 0 {name=RPB W=1 L=183.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 220 0 0 {name=l57 lab=PBD}
C {lab_pin.sym} 1500 280 0 0 {name=l58 lab=PB}
C {lab_pin.sym} 1480 250 0 0 {name=l59 lab=VSS}
T {drops master Vds to the feeds' level} 1440 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 250 0 0 {name=MPUPB L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 280 0 1 {name=l60 lab=PB}
C {lab_pin.sym} 1730 250 0 0 {name=l61 lab=PDB}
C {lab_pin.sym} 1770 220 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 1770 250 0 1 {name=l63 lab=VDD}
T {PD pull-up} 1690 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MPL L=1 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l64 lab=VC2}
C {lab_pin.sym} -20 500 0 0 {name=l65 lab=PB}
C {lab_pin.sym} 20 470 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 20 500 0 1 {name=l67 lab=VDD}
T {ladder feed, Vdsat 0.13 V} -60 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 500 0 0 {name=MPT L=1 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 530 0 1 {name=l68 lab=VTOP}
C {lab_pin.sym} 230 500 0 0 {name=l69 lab=PB}
C {lab_pin.sym} 270 470 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 270 500 0 1 {name=l71 lab=VDD}
T {VTH leg feed} 190 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 500 0 0 {name=MNI1 L=2 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 470 0 1 {name=l72 lab=PIR}
C {lab_pin.sym} 480 500 0 0 {name=l73 lab=NG}
C {lab_pin.sym} 520 530 0 1 {name=l74 lab=NI1}
C {lab_pin.sym} 520 500 0 1 {name=l75 lab=VSS}
T {copy of replica sink} 440 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 500 0 0 {name=MNI2 L=2 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 470 0 1 {name=l76 lab=NI1}
C {lab_pin.sym} 730 500 0 0 {name=l77 lab=NG}
C {lab_pin.sym} 770 530 0 1 {name=l78 lab=NI2}
C {lab_pin.sym} 770 500 0 1 {name=l79 lab=VSS}
T {series unit} 690 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=MNI3 L=2 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 470 0 1 {name=l80 lab=NI2}
C {lab_pin.sym} 980 500 0 0 {name=l81 lab=NG}
C {lab_pin.sym} 1020 530 0 1 {name=l82 lab=NI3}
C {lab_pin.sym} 1020 500 0 1 {name=l83 lab=VSS}
T {series unit} 940 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 500 0 0 {name=MNI4 L=2 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 470 0 1 {name=l84 lab=NI3}
C {lab_pin.sym} 1230 500 0 0 {name=l85 lab=NG}
C {lab_pin.sym} 1270 530 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 1270 500 0 1 {name=l87 lab=VSS}
T {series unit} 1190 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 500 0 0 {name=MPIR L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 530 0 1 {name=l88 lab=PIR}
C {lab_pin.sym} 1480 500 0 0 {name=l89 lab=PIR}
C {lab_pin.sym} 1520 470 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 1520 500 0 1 {name=l91 lab=VDD}
T {1:1 with MPI} 1440 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 500 0 0 {name=MPUPIR L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 530 0 1 {name=l92 lab=PIR}
C {lab_pin.sym} 1730 500 0 0 {name=l93 lab=PDB}
C {lab_pin.sym} 1770 470 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 1770 500 0 1 {name=l95 lab=VDD}
T {PD pull-up} 1690 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=MPI L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 780 0 1 {name=l96 lab=VC}
C {lab_pin.sym} -20 750 0 0 {name=l97 lab=PIR}
C {lab_pin.sym} 20 720 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 20 750 0 1 {name=l99 lab=VDD}
T {returns replica current to VC} -60 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 250 750 0 0 {name=RA1 W=1 L=14.22 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 250 720 0 0 {name=l100 lab=VC2}
C {lab_pin.sym} 250 780 0 0 {name=l101 lab=RA12}
C {lab_pin.sym} 230 750 0 0 {name=l102 lab=VSS}
T {5k unit} 190 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 750 0 0 {name=RA2 W=1 L=14.22 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 720 0 0 {name=l103 lab=RA12}
C {lab_pin.sym} 500 780 0 0 {name=l104 lab=VC}
C {lab_pin.sym} 480 750 0 0 {name=l105 lab=VSS}
T {VC2 - VC 10k} 440 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 750 750 0 0 {name=RB1 W=1 L=14.22 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 750 720 0 0 {name=l106 lab=VC}
C {lab_pin.sym} 750 780 0 0 {name=l107 lab=RB12}
C {lab_pin.sym} 730 750 0 0 {name=l108 lab=VSS}
T {5k unit} 690 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 750 0 0 {name=RB2 W=1 L=14.22 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 720 0 0 {name=l109 lab=RB12}
C {lab_pin.sym} 1000 780 0 0 {name=l110 lab=RB23}
C {lab_pin.sym} 980 750 0 0 {name=l111 lab=VSS}
T {5k unit} 940 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1250 750 0 0 {name=RB3 W=1 L=14.22 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1250 720 0 0 {name=l112 lab=RB23}
C {lab_pin.sym} 1250 780 0 0 {name=l113 lab=VC1}
C {lab_pin.sym} 1230 750 0 0 {name=l114 lab=VSS}
T {VC - VC1 15k} 1190 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 750 0 0 {name=MREP L=6 W=7.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 720 0 1 {name=l115 lab=VC1}
C {lab_pin.sym} 1480 750 0 0 {name=l116 lab=VC1}
C {lab_pin.sym} 1520 780 0 1 {name=l117 lab=VCM}
C {lab_pin.sym} 1520 750 0 1 {name=l118 lab=VCM}
T {core L, Vov 0.25 V at tt} 1440 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1750 750 0 0 {name=RM1 W=1 L=21.92 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1750 720 0 0 {name=l119 lab=VCM}
C {lab_pin.sym} 1750 780 0 0 {name=l120 lab=RM12}
C {lab_pin.sym} 1730 750 0 0 {name=l121 lab=VSS}
T {2 legs x 45k} 1690 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1000 0 0 {name=RM2 W=1 L=21.92 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 970 0 0 {name=l122 lab=RM12}
C {lab_pin.sym} 0 1030 0 0 {name=l123 lab=RM23}
C {lab_pin.sym} -20 1000 0 0 {name=l124 lab=VSS}
T {7.5k unit} -60 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 250 1000 0 0 {name=RM3 W=1 L=21.92 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 250 970 0 0 {name=l125 lab=RM23}
C {lab_pin.sym} 250 1030 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 230 1000 0 0 {name=l127 lab=VSS}
T {7.5k unit} 190 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 1000 0 0 {name=RT10 W=1 L=8.07 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 970 0 0 {name=l128 lab=VTOP}
C {lab_pin.sym} 500 1030 0 0 {name=l129 lab=RT9}
C {lab_pin.sym} 480 1000 0 0 {name=l130 lab=VSS}
T {3k unit} 440 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 750 1000 0 0 {name=RT9 W=1 L=8.07 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 750 970 0 0 {name=l131 lab=RT9}
C {lab_pin.sym} 750 1030 0 0 {name=l132 lab=RT8}
C {lab_pin.sym} 730 1000 0 0 {name=l133 lab=VSS}
T {3k unit} 690 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 1000 0 0 {name=RT8 W=1 L=8.07 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 970 0 0 {name=l134 lab=RT8}
C {lab_pin.sym} 1000 1030 0 0 {name=l135 lab=RT7}
C {lab_pin.sym} 980 1000 0 0 {name=l136 lab=VSS}
T {3k unit} 940 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1250 1000 0 0 {name=RT7 W=1 L=8.07 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1250 970 0 0 {name=l137 lab=RT7}
C {lab_pin.sym} 1250 1030 0 0 {name=l138 lab=VTH}
C {lab_pin.sym} 1230 1000 0 0 {name=l139 lab=VSS}
T {3k unit} 1190 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 1000 0 0 {name=RT6 W=1 L=8.07 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 970 0 0 {name=l140 lab=VTH}
C {lab_pin.sym} 1500 1030 0 0 {name=l141 lab=RT5}
C {lab_pin.sym} 1480 1000 0 0 {name=l142 lab=VSS}
T {VTH tap at 6 of 10} 1440 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1750 1000 0 0 {name=RT5 W=1 L=8.07 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1750 970 0 0 {name=l143 lab=RT5}
C {lab_pin.sym} 1750 1030 0 0 {name=l144 lab=RT4}
C {lab_pin.sym} 1730 1000 0 0 {name=l145 lab=VSS}
T {3k unit} 1690 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1250 0 0 {name=RT4 W=1 L=8.07 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1220 0 0 {name=l146 lab=RT4}
C {lab_pin.sym} 0 1280 0 0 {name=l147 lab=RT3}
C {lab_pin.sym} -20 1250 0 0 {name=l148 lab=VSS}
T {3k unit} -60 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 250 1250 0 0 {name=RT3 W=1 L=8.07 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 250 1220 0 0 {name=l149 lab=RT3}
C {lab_pin.sym} 250 1280 0 0 {name=l150 lab=RT2}
C {lab_pin.sym} 230 1250 0 0 {name=l151 lab=VSS}
T {3k unit} 190 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 1250 0 0 {name=RT2 W=1 L=8.07 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 1220 0 0 {name=l152 lab=RT2}
C {lab_pin.sym} 500 1280 0 0 {name=l153 lab=RT1}
C {lab_pin.sym} 480 1250 0 0 {name=l154 lab=VSS}
T {3k unit} 440 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 750 1250 0 0 {name=RT1 W=1 L=8.07 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 750 1220 0 0 {name=l155 lab=RT1}
C {lab_pin.sym} 750 1280 0 0 {name=l156 lab=VCM}
C {lab_pin.sym} 730 1250 0 0 {name=l157 lab=VSS}
T {3k unit} 690 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1250 0 0 {name=MFR L=0.5 W=8.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1280 0 1 {name=l158 lab=VCARREP}
C {lab_pin.sym} 980 1250 0 0 {name=l159 lab=VCARREP}
C {lab_pin.sym} 1020 1220 0 1 {name=l160 lab=VC}
C {lab_pin.sym} 1020 1250 0 1 {name=l161 lab=VC}
T {follower density, 1/8 W} 940 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 1250 0 0 {name=MPTAIL L=1 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 1280 0 1 {name=l162 lab=TAIL}
C {lab_pin.sym} 1230 1250 0 0 {name=l163 lab=PB}
C {lab_pin.sym} 1270 1220 0 1 {name=l164 lab=VDD}
C {lab_pin.sym} 1270 1250 0 1 {name=l165 lab=VDD}
T {buffer tail, 10 uA} 1190 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1250 0 0 {name=MPINP L=1 W=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1280 0 1 {name=l166 lab=MIR}
C {lab_pin.sym} 1480 1250 0 0 {name=l167 lab=VCARREP}
C {lab_pin.sym} 1520 1220 0 1 {name=l168 lab=TAIL}
C {lab_pin.sym} 1520 1250 0 1 {name=l169 lab=TAIL}
T {weak inversion pair} 1440 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 1250 0 0 {name=MPINN L=1 W=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 1280 0 1 {name=l170 lab=VCARCM}
C {lab_pin.sym} 1730 1250 0 0 {name=l171 lab=VCARCM}
C {lab_pin.sym} 1770 1220 0 1 {name=l172 lab=TAIL}
C {lab_pin.sym} 1770 1250 0 1 {name=l173 lab=TAIL}
T {weak inversion pair} 1690 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MNMIR L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l174 lab=MIR}
C {lab_pin.sym} -20 1500 0 0 {name=l175 lab=MIR}
C {lab_pin.sym} 20 1530 0 1 {name=l176 lab=VSS}
C {lab_pin.sym} 20 1500 0 1 {name=l177 lab=VSS}
T {mirror load} -60 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 1500 0 0 {name=MNOUT L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 1470 0 1 {name=l178 lab=VCARCM}
C {lab_pin.sym} 230 1500 0 0 {name=l179 lab=MIR}
C {lab_pin.sym} 270 1530 0 1 {name=l180 lab=VSS}
C {lab_pin.sym} 270 1500 0 1 {name=l181 lab=VSS}
T {mirror load} 190 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1500 0 0 {name=MPDMIR L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1470 0 1 {name=l182 lab=MIR}
C {lab_pin.sym} 480 1500 0 0 {name=l183 lab=PD}
C {lab_pin.sym} 520 1530 0 1 {name=l184 lab=VSS}
C {lab_pin.sym} 520 1500 0 1 {name=l185 lab=VSS}
T {PD pull-down} 440 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 1500 0 0 {name=MPDREP L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 1470 0 1 {name=l186 lab=VCARREP}
C {lab_pin.sym} 730 1500 0 0 {name=l187 lab=PD}
C {lab_pin.sym} 770 1530 0 1 {name=l188 lab=VSS}
C {lab_pin.sym} 770 1500 0 1 {name=l189 lab=VSS}
T {PD pull-down} 690 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1500 0 0 {name=MPDVC1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 1 {name=l190 lab=VC1}
C {lab_pin.sym} 980 1500 0 0 {name=l191 lab=PD}
C {lab_pin.sym} 1020 1530 0 1 {name=l192 lab=VSS}
C {lab_pin.sym} 1020 1500 0 1 {name=l193 lab=VSS}
T {PD pull-down} 940 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 1500 0 0 {name=MPDCAR L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 1470 0 1 {name=l194 lab=VCARCM}
C {lab_pin.sym} 1230 1500 0 0 {name=l195 lab=PD}
C {lab_pin.sym} 1270 1530 0 1 {name=l196 lab=VSS}
C {lab_pin.sym} 1270 1500 0 1 {name=l197 lab=VSS}
T {PD pull-down} 1190 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1500 0 0 {name=CCAR W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1500 1470 0 0 {name=l198 lab=VCARCM}
C {lab_pin.sym} 1500 1530 0 0 {name=l199 lab=VSS}
T {0.8 pF, keeps the buffer stable with no user capacitor} 1440 1560 0 0 0.2 0.2 {}
C {capa.sym} 1750 1500 0 0 {name=CNG m=1 value=5f}
C {lab_pin.sym} 1750 1470 0 0 {name=l200 lab=NG}
C {lab_pin.sym} 1750 1530 0 0 {name=l201 lab=VSS}
T {wire} 1690 1560 0 0 0.2 0.2 {}
C {capa.sym} 0 1750 0 0 {name=CPB m=1 value=10f}
C {lab_pin.sym} 0 1720 0 0 {name=l202 lab=PB}
C {lab_pin.sym} 0 1780 0 0 {name=l203 lab=VSS}
T {wire} -60 1810 0 0 0.2 0.2 {}
C {capa.sym} 250 1750 0 0 {name=CPDB m=1 value=5f}
C {lab_pin.sym} 250 1720 0 0 {name=l204 lab=PDB}
C {lab_pin.sym} 250 1780 0 0 {name=l205 lab=VSS}
T {wire} 190 1810 0 0 0.2 0.2 {}
