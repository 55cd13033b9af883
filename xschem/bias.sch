v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {power down} 0 -80 0 0 0.3 0.3 {}
T {reference and pfet master} 240 -980 0 0 0.3 0.3 {}
T {ladder} 940 -980 0 0 0.3 0.3 {}
T {replica and VTH divider} 1440 -980 0 0 0.3 0.3 {}
T {VCM driver} 2380 -980 0 0 0.3 0.3 {}
T {nfet units and bias-current outputs} 3180 -980 0 0 0.3 0.3 {}
T {replica current return} 4100 -980 0 0 0.3 0.3 {}
T {VCARCM replica and buffer} 4480 -1020 0 0 0.3 0.3 {}
C {iopin.sym} 660 20 0 1 {name=p1 lab=IREF}
C {iopin.sym} 0 120 0 1 {name=p2 lab=PD}
C {iopin.sym} 3120 40 0 0 {name=p3 lab=VCM}
C {iopin.sym} 1300 -250 0 0 {name=p4 lab=VC}
C {iopin.sym} 1300 30 0 0 {name=p5 lab=VC1}
C {iopin.sym} 1760 -640 0 0 {name=p6 lab=VC2}
C {iopin.sym} 5380 -450 0 0 {name=p7 lab=VCARCM}
C {iopin.sym} 2280 -530 0 0 {name=p8 lab=VTH}
C {iopin.sym} 3680 60 0 0 {name=p9 lab=IB_OTRA}
C {iopin.sym} 3860 60 0 0 {name=p10 lab=IB_ADDER}
C {iopin.sym} 4040 60 0 0 {name=p11 lab=IB_COMP}
C {iopin.sym} 3680 -200 0 0 {name=p14 lab=IB_OTRA_Q}
C {iopin.sym} 3860 -200 0 0 {name=p15 lab=IB_ADDER_Q}
C {iopin.sym} 4040 -200 0 0 {name=p16 lab=IB_COMP_Q}
C {iopin.sym} 0 -900 0 1 {name=p12 lab=VDD}
C {iopin.sym} 0 300 0 1 {name=p13 lab=VSS}

N 0 -900 440 -900 {lab=VDD}
N 440 -900 660 -900 {lab=VDD}
N 660 -900 1020 -900 {lab=VDD}
N 1020 -900 2460 -900 {lab=VDD}
N 2460 -900 2940 -900 {lab=VDD}
N 2940 -900 3240 -900 {lab=VDD}
N 3240 -900 4160 -900 {lab=VDD}
N 4160 -900 4300 -900 {lab=VDD}
N 4300 -900 4520 -900 {lab=VDD}
N 4520 -900 4900 -900 {lab=VDD}
N 0 300 120 300 {lab=VSS}
N 120 300 230 300 {lab=VSS}
N 230 300 440 300 {lab=VSS}
N 440 300 620 300 {lab=VSS}
N 620 300 740 300 {lab=VSS}
N 740 300 880 300 {lab=VSS}
N 880 300 1020 300 {lab=VSS}
N 1020 300 1220 300 {lab=VSS}
N 1220 300 2940 300 {lab=VSS}
N 2940 300 3040 300 {lab=VSS}
N 3040 300 3240 300 {lab=VSS}
N 3240 300 3360 300 {lab=VSS}
N 3360 300 3460 300 {lab=VSS}
N 3460 300 3620 300 {lab=VSS}
N 3620 300 3800 300 {lab=VSS}
N 3800 300 3980 300 {lab=VSS}
N 3980 300 4300 300 {lab=VSS}
N 4300 300 4370 300 {lab=VSS}
N 4370 300 4520 300 {lab=VSS}
N 4520 300 4590 300 {lab=VSS}
N 4590 300 4800 300 {lab=VSS}
N 4800 300 4980 300 {lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 100 40 0 0 {name=MINVP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MINVN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {PD inverter} 130 75 0 0 0.2 0.2 {}
T {PD inverter} 130 235 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -20 0 1 {name=l1 lab=VDD}
N 120 10 120 -20 {lab=VDD}
N 120 40 130 40 {lab=VDD}
N 130 40 130 10 {lab=VDD}
N 130 10 120 10 {lab=VDD}
N 120 200 130 200 {lab=VSS}
N 130 200 130 230 {lab=VSS}
N 130 230 120 230 {lab=VSS}
N 120 230 120 300 {lab=VSS}
N 0 120 60 120 {lab=PD}
N 80 40 60 40 {lab=PD}
N 60 40 60 120 {lab=PD}
N 60 120 60 200 {lab=PD}
N 60 200 80 200 {lab=PD}
N 120 70 120 120 {lab=PDB}
N 120 120 120 170 {lab=PDB}
N 120 120 170 120 {lab=PDB}
C {lab_wire.sym} 170 120 0 0 {name=l2 lab=PDB}

C {sky130_fd_pr/pfet_01v8.sym} 460 -800 0 1 {name=MPB W=40 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 440 -100 0 0 {name=RPB W=1 L=183.6 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 460 200 0 1 {name=MNP W=20 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 640 -800 0 0 {name=MPUPB W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {pfet master, 10 uA
Vdsat 0.1 V} 330 -765 0 0 0.2 0.2 {}
T {drops master Vds
to the feeds' level} 300 -60 0 0 0.2 0.2 {}
T {feeds pfet master} 340 235 0 0 0.2 0.2 {}
T {PD pull-up} 670 -772 0 0 0.2 0.2 {}
T {Every PB copy keeps the master's width per microampere.} 240 340 0 0 0.2 0.2 {}
N 440 -900 440 -830 {lab=VDD}
N 440 -800 430 -800 {lab=VDD}
N 430 -800 430 -830 {lab=VDD}
N 430 -830 440 -830 {lab=VDD}
N 440 -770 440 -130 {lab=PBD}
C {lab_wire.sym} 440 -400 0 0 {name=l3 lab=PBD}
C {lab_pin.sym} 420 -100 0 0 {name=l4 lab=VSS}
N 440 -70 440 -40 {lab=PB}
N 440 -40 440 170 {lab=PB}
N 440 -40 540 -40 {lab=PB}
N 540 -40 540 -660 {lab=PB}
N 540 -660 540 -720 {lab=PB}
N 480 -800 480 -720 {lab=PB}
N 480 -720 540 -720 {lab=PB}
N 540 -720 660 -720 {lab=PB}
N 660 -720 980 -720 {lab=PB}
N 980 -720 2420 -720 {lab=PB}
N 2420 -720 3200 -720 {lab=PB}
C {lab_wire.sym} 800 -720 0 0 {name=l73 lab=PB}
N 660 -900 660 -830 {lab=VDD}
N 660 -800 670 -800 {lab=VDD}
N 670 -800 670 -830 {lab=VDD}
N 670 -830 660 -830 {lab=VDD}
N 660 -770 660 -720 {lab=PB}
C {lab_pin.sym} 620 -800 0 0 {name=l6 lab=PDB}
N 440 200 430 200 {lab=VSS}
N 430 200 430 230 {lab=VSS}
N 430 230 440 230 {lab=VSS}
N 440 230 440 300 {lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 760 80 0 0 {name=MSWREF W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MPDNG W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 860 200 0 0 {name=MREF W=20 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MSINK W=20 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {opens IREF in PD} 790 110 0 0 0.2 0.2 {}
T {PD pull-down} 630 235 0 0 0.2 0.2 {}
T {10 uA, Vov 0.15 V} 890 235 0 0 0.2 0.2 {}
T {ladder current, matched to MREF} 1030 235 0 0 0.2 0.2 {}
T {MREF and MSINK set VC2 - VC1 alone, so they are one large pair at one length.} 600 340 0 0 0.2 0.2 {}
N 660 20 780 20 {lab=IREF}
N 780 20 780 50 {lab=IREF}
C {lab_pin.sym} 740 80 0 0 {name=l7 lab=PDB}
N 780 80 840 80 {lab=VSS}
C {lab_pin.sym} 840 80 0 1 {name=l8 lab=VSS}
N 780 110 780 140 {lab=NG}
N 880 140 880 170 {lab=NG}
N 480 200 480 140 {lab=NG}
N 480 140 620 140 {lab=NG}
N 620 140 620 170 {lab=NG}
N 620 140 740 140 {lab=NG}
N 740 140 780 140 {lab=NG}
N 780 140 840 140 {lab=NG}
N 840 200 840 140 {lab=NG}
N 840 140 880 140 {lab=NG}
N 880 140 980 140 {lab=NG}
N 980 140 980 200 {lab=NG}
C {lab_wire.sym} 830 140 0 0 {name=l9 lab=NG}
C {lab_pin.sym} 580 200 0 0 {name=l10 lab=PD}
N 620 200 630 200 {lab=VSS}
N 630 200 630 230 {lab=VSS}
N 630 230 620 230 {lab=VSS}
N 620 230 620 300 {lab=VSS}
N 880 200 890 200 {lab=VSS}
N 890 200 890 230 {lab=VSS}
N 890 230 880 230 {lab=VSS}
N 880 230 880 300 {lab=VSS}
N 1020 200 1030 200 {lab=VSS}
N 1030 200 1030 230 {lab=VSS}
N 1030 230 1020 230 {lab=VSS}
N 1020 230 1020 300 {lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 1000 -800 0 0 {name=MPL W=128 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1020 -390 0 0 {name=RA1 W=1 L=14.22 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1020 -300 0 0 {name=RA2 W=1 L=14.22 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1020 -200 0 0 {name=RB1 W=1 L=14.22 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1020 -110 0 0 {name=RB2 W=1 L=14.22 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1020 -20 0 0 {name=RB3 W=1 L=14.22 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1000 80 0 0 {name=MCAS W=10 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 60 0 0 {name=MPDVC1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {32 uA, replica, ladder and VTH divider} 1030 -772 0 0 0.2 0.2 {}
T {5k unit} 1110 -395 0 0 0.2 0.2 {}
T {VC2 - VC 10k} 1110 -305 0 0 0.2 0.2 {}
T {5k unit} 1110 -205 0 0 0.2 0.2 {}
T {5k unit} 1110 -115 0 0 0.2 0.2 {}
T {VC - VC1 15k} 1110 -25 0 0 0.2 0.2 {}
T {holds MSINK near MREF's Vds} 1040 115 0 0 0.2 0.2 {}
T {PD pull-down} 1230 95 0 0 0.2 0.2 {}
N 1020 -900 1020 -830 {lab=VDD}
N 1020 -800 1030 -800 {lab=VDD}
N 1030 -800 1030 -830 {lab=VDD}
N 1030 -830 1020 -830 {lab=VDD}
N 980 -800 980 -720 {lab=PB}
N 1020 -770 1020 -640 {lab=VC2}
N 1020 -640 1020 -420 {lab=VC2}
N 1020 -360 1020 -330 {lab=RA12}
C {lab_wire.sym} 1020 -340 0 0 {name=l11 lab=RA12}
N 1020 -270 1020 -250 {lab=VC}
N 1020 -250 1020 -230 {lab=VC}
N 1020 -250 1300 -250 {lab=VC}
N 1020 -170 1020 -140 {lab=RB12}
C {lab_wire.sym} 1020 -150 0 0 {name=l12 lab=RB12}
N 1020 -80 1020 -50 {lab=RB23}
C {lab_wire.sym} 1020 -60 0 0 {name=l13 lab=RB23}
N 1020 10 1020 30 {lab=VC1}
N 1020 30 1020 50 {lab=VC1}
N 1020 30 1220 30 {lab=VC1}
N 1220 30 1300 30 {lab=VC1}
N 1000 -390 960 -390 {lab=VSS}
N 1000 -300 960 -300 {lab=VSS}
N 1000 -200 960 -200 {lab=VSS}
N 1000 -110 960 -110 {lab=VSS}
N 1000 -20 960 -20 {lab=VSS}
N 960 -390 960 -300 {lab=VSS}
N 960 -300 960 -200 {lab=VSS}
N 960 -200 960 -110 {lab=VSS}
N 960 -110 960 -20 {lab=VSS}
C {lab_pin.sym} 960 -20 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 980 80 0 0 {name=l15 lab=VG}
N 1020 80 1090 80 {lab=VSS}
C {lab_pin.sym} 1090 80 0 1 {name=l16 lab=VSS}
N 1020 110 1020 170 {lab=NSK}
C {lab_wire.sym} 1020 150 0 0 {name=l17 lab=NSK}
C {lab_pin.sym} 1180 60 0 0 {name=l18 lab=PD}
N 1220 60 1230 60 {lab=VSS}
N 1230 60 1230 90 {lab=VSS}
N 1230 90 1220 90 {lab=VSS}
N 1220 90 1220 300 {lab=VSS}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 -580 0 0 {name=MREP W=3.3 L=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {core L, 20 uA
Vov 0.48 V at ss -10 C} 1490 -540 0 0 0.2 0.2 {}
T {The replica takes what MSINK leaves of the 30 uA,
so VC2 sits one replica Vgs above VCM. Its width
trades headroom at slow_cold against the
electrode-off swing at slow_hot.} 1110 -610 0 0 0.2 0.2 {}
N 1020 -640 1440 -640 {lab=VC2}
N 1440 -640 1480 -640 {lab=VC2}
N 1480 -640 1700 -640 {lab=VC2}
N 1700 -640 1760 -640 {lab=VC2}
N 1440 -580 1440 -640 {lab=VC2}
N 1480 -610 1480 -640 {lab=VC2}
N 1480 -580 1490 -580 {lab=VCM}
N 1490 -580 1490 -550 {lab=VCM}
N 1490 -550 1480 -550 {lab=VCM}
N 1480 -550 1480 40 {lab=VCM}
N 1480 40 2160 40 {lab=VCM}
N 2160 40 2940 40 {lab=VCM}
N 2940 40 3040 40 {lab=VCM}
N 3040 40 3120 40 {lab=VCM}

C {sky130_fd_pr/res_high_po.sym} 1700 -590 0 0 {name=RT1 W=1 L=106.47 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1700 -500 0 0 {name=RT2 W=1 L=106.47 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1700 -410 0 0 {name=RT3 W=1 L=106.47 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1700 -320 0 0 {name=RT4 W=1 L=106.47 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1700 -230 0 0 {name=RT5 W=1 L=106.47 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1930 -230 2 1 {name=RT6 W=1 L=106.47 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1930 -320 2 1 {name=RT7 W=1 L=106.47 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1930 -410 2 1 {name=RT8 W=1 L=106.47 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1930 -500 2 1 {name=RT9 W=1 L=106.47 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1930 -590 2 1 {name=RT10 W=1 L=106.47 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2160 -590 0 0 {name=RT11 W=1 L=106.47 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2160 -470 0 0 {name=RT12 W=1 L=106.47 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2160 -380 0 0 {name=RT13 W=1 L=106.47 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2160 -290 0 0 {name=RT14 W=1 L=106.47 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2160 -200 0 0 {name=RT15 W=1 L=106.47 model=res_high_po spiceprefix=X mult=1}
T {VC2 to VTH: RT1 to RT11, 385k, about 1.9 uA} 1560 -700 0 0 0.2 0.2 {}
T {VTH to VCM: RT12 to RT15, 140k, VTH - VCM 0.27 V at typical} 1560 -90 0 0 0.2 0.2 {}
T {VTH - VCM is 4/15 of VC2 - VCM, a threshold and a replica overdrive that do not
follow the resistors. A leg fed with a fixed current put VTH lowest where the
in-range DEMOD is highest (res low) and highest where the electrode-off DEMOD is lowest.} 1500 70 0 0 0.2 0.2 {}
N 1700 -640 1700 -620 {lab=VC2}
N 1700 -560 1700 -530 {lab=T2}
C {lab_wire.sym} 1700 -540 0 0 {name=l19 lab=T2}
N 1700 -470 1700 -440 {lab=T3}
C {lab_wire.sym} 1700 -450 0 0 {name=l20 lab=T3}
N 1700 -380 1700 -350 {lab=T4}
C {lab_wire.sym} 1700 -360 0 0 {name=l21 lab=T4}
N 1700 -290 1700 -260 {lab=T5}
C {lab_wire.sym} 1700 -270 0 0 {name=l22 lab=T5}
N 1700 -200 1700 -170 {lab=T6}
N 1700 -170 1930 -170 {lab=T6}
N 1930 -170 1930 -200 {lab=T6}
C {lab_wire.sym} 1850 -170 0 0 {name=l23 lab=T6}
N 1930 -260 1930 -290 {lab=T7}
C {lab_wire.sym} 1930 -270 0 0 {name=l24 lab=T7}
N 1930 -350 1930 -380 {lab=T8}
C {lab_wire.sym} 1930 -360 0 0 {name=l25 lab=T8}
N 1930 -440 1930 -470 {lab=T9}
C {lab_wire.sym} 1930 -450 0 0 {name=l26 lab=T9}
N 1930 -530 1930 -560 {lab=T10}
C {lab_wire.sym} 1930 -540 0 0 {name=l27 lab=T10}
N 1930 -620 1930 -670 {lab=T11}
N 1930 -670 2160 -670 {lab=T11}
N 2160 -670 2160 -620 {lab=T11}
C {lab_wire.sym} 2080 -670 0 0 {name=l28 lab=T11}
N 2160 -560 2160 -530 {lab=VTH}
N 2160 -530 2160 -500 {lab=VTH}
N 2160 -530 2280 -530 {lab=VTH}
N 2160 -440 2160 -410 {lab=T13}
C {lab_wire.sym} 2160 -420 0 0 {name=l29 lab=T13}
N 2160 -350 2160 -320 {lab=T14}
C {lab_wire.sym} 2160 -330 0 0 {name=l30 lab=T14}
N 2160 -260 2160 -230 {lab=T15}
C {lab_wire.sym} 2160 -240 0 0 {name=l31 lab=T15}
N 2160 -170 2160 40 {lab=VCM}
N 1680 -590 1640 -590 {lab=VSS}
N 1680 -500 1640 -500 {lab=VSS}
N 1680 -410 1640 -410 {lab=VSS}
N 1680 -320 1640 -320 {lab=VSS}
N 1680 -230 1640 -230 {lab=VSS}
N 1640 -590 1640 -500 {lab=VSS}
N 1640 -500 1640 -410 {lab=VSS}
N 1640 -410 1640 -320 {lab=VSS}
N 1640 -320 1640 -230 {lab=VSS}
C {lab_pin.sym} 1640 -230 0 0 {name=l32 lab=VSS}
N 1910 -590 1870 -590 {lab=VSS}
N 1910 -500 1870 -500 {lab=VSS}
N 1910 -410 1870 -410 {lab=VSS}
N 1910 -320 1870 -320 {lab=VSS}
N 1910 -230 1870 -230 {lab=VSS}
N 1870 -590 1870 -500 {lab=VSS}
N 1870 -500 1870 -410 {lab=VSS}
N 1870 -410 1870 -320 {lab=VSS}
N 1870 -320 1870 -230 {lab=VSS}
C {lab_pin.sym} 1870 -230 0 0 {name=l33 lab=VSS}
N 2140 -590 2100 -590 {lab=VSS}
N 2140 -470 2100 -470 {lab=VSS}
N 2140 -380 2100 -380 {lab=VSS}
N 2140 -290 2100 -290 {lab=VSS}
N 2140 -200 2100 -200 {lab=VSS}
N 2100 -590 2100 -470 {lab=VSS}
N 2100 -470 2100 -380 {lab=VSS}
N 2100 -380 2100 -290 {lab=VSS}
N 2100 -290 2100 -200 {lab=VSS}
C {lab_pin.sym} 2100 -200 0 0 {name=l34 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 2440 -800 0 0 {name=MPG W=40 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2440 -600 0 0 {name=MVR W=30 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2460 -510 0 0 {name=RV1 W=1 L=21.92 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2460 -420 0 0 {name=RV2 W=1 L=21.92 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2460 -330 0 0 {name=RV3 W=1 L=21.92 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2460 -240 0 0 {name=RV4 W=1 L=21.92 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2460 -150 0 0 {name=RV5 W=1 L=21.92 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2460 -60 0 0 {name=RV6 W=1 L=21.92 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 2820 -480 0 0 {name=MPDVG W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -600 0 0 {name=CVG W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2920 -600 0 0 {name=MVF W=120 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2920 200 0 0 {name=MSF W=31 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3020 110 0 0 {name=MPDVCM W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {reference leg feed, 10 uA} 2470 -772 0 0 0.2 0.2 {}
T {1/4 of MVF, same density} 2470 -665 0 0 0.2 0.2 {}
T {10 uA x 45k} 2545 -520 0 0 0.2 0.2 {}
T {RV2 to RV6: 7.5k units} 2545 -250 0 0 0.2 0.2 {}
T {PD pull-down} 2850 -445 0 0 0.2 0.2 {}
T {1 pF, holds
the follower gate} 2715 -675 0 0 0.2 0.2 {}
T {40 uA, about 1 kohm out} 2970 -550 0 0 0.2 0.2 {}
T {62 uA, follower, replica and divider} 2970 235 0 0 0.2 0.2 {}
T {PD pull-down} 3050 140 0 0 0.2 0.2 {}
T {A source follower holds VCM, because the triode gates and wells
inject VO's 2 MHz swing there and a resistor leg or a passive
capacitor is too slow or too high.} 2570 -380 0 0 0.2 0.2 {}
N 2460 -900 2460 -830 {lab=VDD}
N 2460 -800 2470 -800 {lab=VDD}
N 2470 -800 2470 -830 {lab=VDD}
N 2470 -830 2460 -830 {lab=VDD}
N 2420 -800 2420 -720 {lab=PB}
N 2460 -770 2460 -690 {lab=VG}
N 2460 -690 2460 -660 {lab=VG}
N 2460 -660 2460 -630 {lab=VG}
N 2420 -600 2420 -660 {lab=VG}
N 2420 -660 2460 -660 {lab=VG}
N 2460 -690 2700 -690 {lab=VG}
N 2700 -690 2840 -690 {lab=VG}
N 2840 -690 2860 -690 {lab=VG}
N 2860 -690 2860 -600 {lab=VG}
N 2860 -600 2900 -600 {lab=VG}
N 2840 -690 2840 -510 {lab=VG}
N 2700 -690 2700 -630 {lab=VG}
C {lab_wire.sym} 2560 -690 0 0 {name=l35 lab=VG}
N 2460 -600 2530 -600 {lab=VSS}
C {lab_pin.sym} 2530 -600 0 1 {name=l36 lab=VSS}
N 2460 -570 2460 -540 {lab=VR}
C {lab_wire.sym} 2460 -550 0 0 {name=l37 lab=VR}
N 2460 -480 2460 -450 {lab=RV12}
C {lab_wire.sym} 2460 -460 0 0 {name=l38 lab=RV12}
N 2460 -390 2460 -360 {lab=RV23}
C {lab_wire.sym} 2460 -370 0 0 {name=l39 lab=RV23}
N 2460 -300 2460 -270 {lab=RV34}
C {lab_wire.sym} 2460 -280 0 0 {name=l40 lab=RV34}
N 2460 -210 2460 -180 {lab=RV45}
C {lab_wire.sym} 2460 -190 0 0 {name=l41 lab=RV45}
N 2460 -120 2460 -90 {lab=RV56}
C {lab_wire.sym} 2460 -100 0 0 {name=l42 lab=RV56}
N 2460 -30 2460 0 {lab=VSS}
N 2460 0 2400 0 {lab=VSS}
N 2440 -510 2400 -510 {lab=VSS}
N 2440 -420 2400 -420 {lab=VSS}
N 2440 -330 2400 -330 {lab=VSS}
N 2440 -240 2400 -240 {lab=VSS}
N 2440 -150 2400 -150 {lab=VSS}
N 2440 -60 2400 -60 {lab=VSS}
N 2400 -510 2400 -420 {lab=VSS}
N 2400 -420 2400 -330 {lab=VSS}
N 2400 -330 2400 -240 {lab=VSS}
N 2400 -240 2400 -150 {lab=VSS}
N 2400 -150 2400 -60 {lab=VSS}
N 2400 -60 2400 0 {lab=VSS}
C {lab_pin.sym} 2400 0 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 2800 -480 0 0 {name=l44 lab=PD}
N 2840 -480 2850 -480 {lab=VSS}
N 2850 -480 2850 -450 {lab=VSS}
N 2850 -450 2840 -450 {lab=VSS}
N 2840 -450 2840 -430 {lab=VSS}
C {lab_pin.sym} 2840 -430 0 0 {name=l45 lab=VSS}
N 2700 -570 2700 -550 {lab=VSS}
C {lab_pin.sym} 2700 -550 0 1 {name=l46 lab=VSS}
N 2940 -900 2940 -630 {lab=VDD}
N 2940 -600 3010 -600 {lab=VSS}
C {lab_pin.sym} 3010 -600 0 1 {name=l47 lab=VSS}
N 2940 -570 2940 40 {lab=VCM}
N 2940 40 2940 170 {lab=VCM}
C {lab_pin.sym} 2900 200 0 0 {name=l48 lab=NC}
N 2940 200 2950 200 {lab=VSS}
N 2950 200 2950 230 {lab=VSS}
N 2950 230 2940 230 {lab=VSS}
N 2940 230 2940 300 {lab=VSS}
N 3040 40 3040 80 {lab=VCM}
C {lab_pin.sym} 3000 110 0 0 {name=l49 lab=PD}
N 3040 110 3050 110 {lab=VSS}
N 3050 110 3050 140 {lab=VSS}
N 3050 140 3040 140 {lab=VSS}
N 3040 140 3040 300 {lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 3220 -800 0 0 {name=MPN W=40 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3220 200 0 0 {name=MNCD W=5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3340 200 0 0 {name=MPDNC W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3600 200 0 0 {name=MNO W=5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3780 200 0 0 {name=MNA W=5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3960 200 0 0 {name=MNC W=5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {feeds the unit diode} 3250 -772 0 0 0.2 0.2 {}
T {unit diode,
small gate load} 3250 235 0 0 0.2 0.2 {}
T {PD pull-down} 3370 235 0 0 0.2 0.2 {}
T {10 uA sink} 3630 235 0 0 0.2 0.2 {}
T {10 uA sink} 3810 235 0 0 0.2 0.2 {}
T {10 uA sink} 3990 235 0 0 0.2 0.2 {}
N 3240 -900 3240 -830 {lab=VDD}
N 3240 -800 3250 -800 {lab=VDD}
N 3250 -800 3250 -830 {lab=VDD}
N 3250 -830 3240 -830 {lab=VDD}
N 3200 -800 3200 -720 {lab=PB}
N 3240 -770 3240 -160 {lab=NC}
N 3240 -160 3240 140 {lab=NC}
N 3240 140 3240 170 {lab=NC}
N 3200 200 3200 140 {lab=NC}
N 3200 140 3240 140 {lab=NC}
N 3240 140 3360 140 {lab=NC}
N 3360 140 3360 170 {lab=NC}
N 3360 140 3460 140 {lab=NC}
N 3460 140 3580 140 {lab=NC}
N 3580 140 3580 200 {lab=NC}
N 3580 140 3760 140 {lab=NC}
N 3760 140 3760 200 {lab=NC}
N 3760 140 3940 140 {lab=NC}
N 3940 140 3940 200 {lab=NC}
N 3940 140 4240 140 {lab=NC}
C {lab_wire.sym} 3300 140 0 0 {name=l50 lab=NC}
N 3240 200 3250 200 {lab=VSS}
N 3250 200 3250 230 {lab=VSS}
N 3250 230 3240 230 {lab=VSS}
N 3240 230 3240 300 {lab=VSS}
C {lab_pin.sym} 3320 200 0 0 {name=l51 lab=PD}
N 3360 200 3370 200 {lab=VSS}
N 3370 200 3370 230 {lab=VSS}
N 3370 230 3360 230 {lab=VSS}
N 3360 230 3360 300 {lab=VSS}
N 3620 170 3620 60 {lab=IB_OTRA}
N 3620 60 3680 60 {lab=IB_OTRA}
N 3620 200 3630 200 {lab=VSS}
N 3630 200 3630 230 {lab=VSS}
N 3630 230 3620 230 {lab=VSS}
N 3620 230 3620 300 {lab=VSS}
N 3800 170 3800 60 {lab=IB_ADDER}
N 3800 60 3860 60 {lab=IB_ADDER}
N 3800 200 3810 200 {lab=VSS}
N 3810 200 3810 230 {lab=VSS}
N 3810 230 3800 230 {lab=VSS}
N 3800 230 3800 300 {lab=VSS}
N 3980 170 3980 60 {lab=IB_COMP}
N 3980 60 4040 60 {lab=IB_COMP}
N 3980 200 3990 200 {lab=VSS}
N 3990 200 3990 230 {lab=VSS}
N 3990 230 3980 230 {lab=VSS}
N 3980 230 3980 300 {lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 3600 -100 0 0 {name=MNOQ W=5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3780 -100 0 0 {name=MNAQ W=5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3960 -100 0 0 {name=MNCQ W=5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {sinks for a second channel,
tied to VSS when unused} 3560 -300 0 0 0.2 0.2 {}
T {10 uA sink} 3630 -65 0 0 0.2 0.2 {}
T {10 uA sink} 3810 -65 0 0 0.2 0.2 {}
T {10 uA sink} 3990 -65 0 0 0.2 0.2 {}
N 3240 -160 3580 -160 {lab=NC}
N 3580 -160 3760 -160 {lab=NC}
N 3760 -160 3940 -160 {lab=NC}
N 3580 -160 3580 -100 {lab=NC}
N 3760 -160 3760 -100 {lab=NC}
N 3940 -160 3940 -100 {lab=NC}
N 3620 -130 3620 -200 {lab=IB_OTRA_Q}
N 3620 -200 3680 -200 {lab=IB_OTRA_Q}
N 3620 -100 3630 -100 {lab=VSS}
N 3630 -100 3630 -70 {lab=VSS}
N 3630 -70 3620 -70 {lab=VSS}
N 3620 -70 3620 -40 {lab=VSS}
N 3800 -130 3800 -200 {lab=IB_ADDER_Q}
N 3800 -200 3860 -200 {lab=IB_ADDER_Q}
N 3800 -100 3810 -100 {lab=VSS}
N 3810 -100 3810 -70 {lab=VSS}
N 3810 -70 3800 -70 {lab=VSS}
N 3800 -70 3800 -40 {lab=VSS}
N 3980 -130 3980 -200 {lab=IB_COMP_Q}
N 3980 -200 4040 -200 {lab=IB_COMP_Q}
N 3980 -100 3990 -100 {lab=VSS}
N 3990 -100 3990 -70 {lab=VSS}
N 3990 -70 3980 -70 {lab=VSS}
N 3980 -70 3980 -40 {lab=VSS}
C {lab_pin.sym} 3620 -40 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 3800 -40 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 3980 -40 0 0 {name=l76 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 4140 -800 0 0 {name=MPUPIR W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4280 -800 0 0 {name=MPIR W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -800 0 0 {name=MPI W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4280 -70 0 0 {name=MNI1 W=5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4280 20 0 0 {name=MNI2 W=5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4280 110 0 0 {name=MNI3 W=5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4280 200 0 0 {name=MNI4 W=5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {PD pull-up} 4170 -772 0 0 0.2 0.2 {}
T {1:1 with MPI} 4310 -772 0 0 0.2 0.2 {}
T {returns replica current to VC} 4530 -772 0 0 0.2 0.2 {}
T {copy of
replica sink} 4380 -80 0 0 0.2 0.2 {}
N 4160 -900 4160 -830 {lab=VDD}
N 4160 -800 4170 -800 {lab=VDD}
N 4170 -800 4170 -830 {lab=VDD}
N 4170 -830 4160 -830 {lab=VDD}
C {lab_pin.sym} 4120 -800 0 0 {name=l52 lab=PDB}
N 4300 -900 4300 -830 {lab=VDD}
N 4300 -800 4310 -800 {lab=VDD}
N 4310 -800 4310 -830 {lab=VDD}
N 4310 -830 4300 -830 {lab=VDD}
N 4520 -900 4520 -830 {lab=VDD}
N 4520 -800 4530 -800 {lab=VDD}
N 4530 -800 4530 -830 {lab=VDD}
N 4530 -830 4520 -830 {lab=VDD}
N 4160 -770 4160 -700 {lab=PIR}
N 4160 -700 4260 -700 {lab=PIR}
N 4260 -800 4260 -700 {lab=PIR}
N 4260 -700 4300 -700 {lab=PIR}
N 4300 -770 4300 -700 {lab=PIR}
N 4300 -700 4440 -700 {lab=PIR}
N 4440 -700 4440 -800 {lab=PIR}
N 4440 -800 4480 -800 {lab=PIR}
N 4300 -700 4300 -100 {lab=PIR}
C {lab_wire.sym} 4370 -700 0 0 {name=l53 lab=PIR}
N 4300 -40 4300 -10 {lab=NI1}
C {lab_wire.sym} 4300 -20 0 0 {name=l54 lab=NI1}
N 4300 50 4300 80 {lab=NI2}
C {lab_wire.sym} 4300 70 0 0 {name=l55 lab=NI2}
N 4300 140 4300 170 {lab=NI3}
C {lab_wire.sym} 4300 160 0 0 {name=l56 lab=NI3}
N 4300 230 4300 300 {lab=VSS}
N 4260 -70 4240 -70 {lab=NC}
N 4260 20 4240 20 {lab=NC}
N 4260 110 4240 110 {lab=NC}
N 4260 200 4240 200 {lab=NC}
N 4240 -70 4240 20 {lab=NC}
N 4240 20 4240 110 {lab=NC}
N 4240 110 4240 140 {lab=NC}
N 4240 140 4240 200 {lab=NC}
N 4300 -70 4370 -70 {lab=VSS}
N 4300 20 4370 20 {lab=VSS}
N 4300 110 4370 110 {lab=VSS}
N 4300 200 4370 200 {lab=VSS}
N 4370 -70 4370 20 {lab=VSS}
N 4370 20 4370 110 {lab=VSS}
N 4370 110 4370 200 {lab=VSS}
N 4370 200 4370 300 {lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 4500 -560 0 0 {name=MFR W=8.5 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4500 -380 0 0 {name=MNR1 W=5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4500 -290 0 0 {name=MNR2 W=5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4500 -200 0 0 {name=MNR3 W=5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4500 -110 0 0 {name=MNR4 W=5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4700 -400 0 0 {name=MPDREP W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {follower density, 1/8 W} 4535 -525 0 0 0.2 0.2 {}
T {4 in series,
about 2 uA} 4600 -380 0 0 0.2 0.2 {}
T {PD pull-down} 4730 -365 0 0 0.2 0.2 {}
N 4520 -770 4520 -680 {lab=VC}
N 4520 -680 4520 -590 {lab=VC}
N 4520 -680 4580 -680 {lab=VC}
C {lab_pin.sym} 4580 -680 0 1 {name=l57 lab=VC}
N 4520 -560 4530 -560 {lab=VC}
N 4530 -560 4530 -590 {lab=VC}
N 4530 -590 4520 -590 {lab=VC}
N 4520 -530 4520 -500 {lab=VCARREP}
N 4520 -500 4520 -470 {lab=VCARREP}
N 4520 -470 4520 -410 {lab=VCARREP}
N 4480 -560 4480 -500 {lab=VCARREP}
N 4480 -500 4520 -500 {lab=VCARREP}
N 4520 -470 4720 -470 {lab=VCARREP}
N 4720 -470 4740 -470 {lab=VCARREP}
N 4720 -470 4720 -430 {lab=VCARREP}
C {lab_wire.sym} 4640 -470 0 0 {name=l58 lab=VCARREP}
N 4520 -350 4520 -320 {lab=NS1}
C {lab_wire.sym} 4520 -330 0 0 {name=l59 lab=NS1}
N 4520 -260 4520 -230 {lab=NS2}
C {lab_wire.sym} 4520 -240 0 0 {name=l60 lab=NS2}
N 4520 -170 4520 -140 {lab=NS3}
C {lab_wire.sym} 4520 -150 0 0 {name=l61 lab=NS3}
N 4520 -80 4520 300 {lab=VSS}
N 4480 -380 4460 -380 {lab=NC}
N 4480 -290 4460 -290 {lab=NC}
N 4480 -200 4460 -200 {lab=NC}
N 4480 -110 4460 -110 {lab=NC}
N 4460 -380 4460 -290 {lab=NC}
N 4460 -290 4460 -200 {lab=NC}
N 4460 -200 4460 -110 {lab=NC}
N 4460 -110 4460 0 {lab=NC}
C {lab_pin.sym} 4460 0 0 0 {name=l62 lab=NC}
N 4520 -380 4590 -380 {lab=VSS}
N 4520 -290 4590 -290 {lab=VSS}
N 4520 -200 4590 -200 {lab=VSS}
N 4520 -110 4590 -110 {lab=VSS}
N 4590 -380 4590 -290 {lab=VSS}
N 4590 -290 4590 -200 {lab=VSS}
N 4590 -200 4590 -110 {lab=VSS}
N 4590 -110 4590 300 {lab=VSS}
C {lab_pin.sym} 4680 -400 0 0 {name=l63 lab=PD}
N 4720 -400 4730 -400 {lab=VSS}
N 4730 -400 4730 -370 {lab=VSS}
N 4730 -370 4720 -370 {lab=VSS}
N 4720 -370 4720 -350 {lab=VSS}
C {lab_pin.sym} 4720 -350 0 0 {name=l64 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 4880 -800 0 0 {name=MPTAIL W=40 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4780 -600 0 0 {name=MPINP W=20 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5000 -600 0 1 {name=MPINN W=20 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4820 200 0 1 {name=MNMIR W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4960 200 0 0 {name=MNOUT W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4720 -100 0 0 {name=MPDMIR W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5120 -400 0 0 {name=CCAR W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5280 -400 0 0 {name=MPDCAR W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {buffer tail, 10 uA} 4910 -772 0 0 0.2 0.2 {}
T {weak inversion pair} 4830 -560 0 0 0.2 0.2 {}
T {mirror load} 4700 235 0 0 0.2 0.2 {}
T {mirror load} 4990 235 0 0 0.2 0.2 {}
T {PD pull-down} 4750 -65 0 0 0.2 0.2 {}
T {0.8 pF, keeps the buffer stable
with no user capacitor} 5130 -330 0 0 0.2 0.2 {}
T {PD pull-down} 5310 -365 0 0 0.2 0.2 {}
N 4900 -900 4900 -830 {lab=VDD}
N 4900 -800 4910 -800 {lab=VDD}
N 4910 -800 4910 -830 {lab=VDD}
N 4910 -830 4900 -830 {lab=VDD}
C {lab_pin.sym} 4860 -800 0 0 {name=l65 lab=PB}
N 4900 -770 4900 -680 {lab=TAIL}
N 4800 -680 4900 -680 {lab=TAIL}
N 4900 -680 4980 -680 {lab=TAIL}
N 4800 -680 4800 -630 {lab=TAIL}
N 4980 -680 4980 -630 {lab=TAIL}
C {lab_wire.sym} 4860 -680 0 0 {name=l66 lab=TAIL}
N 4800 -600 4810 -600 {lab=TAIL}
N 4810 -600 4810 -630 {lab=TAIL}
N 4810 -630 4800 -630 {lab=TAIL}
N 4980 -600 4970 -600 {lab=TAIL}
N 4970 -600 4970 -630 {lab=TAIL}
N 4970 -630 4980 -630 {lab=TAIL}
N 4740 -470 4740 -600 {lab=VCARREP}
N 4740 -600 4760 -600 {lab=VCARREP}
N 4800 -570 4800 -160 {lab=MIR}
N 4800 -160 4800 100 {lab=MIR}
N 4800 100 4800 170 {lab=MIR}
N 4840 200 4890 200 {lab=MIR}
N 4890 200 4940 200 {lab=MIR}
N 4890 200 4890 100 {lab=MIR}
N 4890 100 4800 100 {lab=MIR}
C {lab_wire.sym} 4850 100 0 0 {name=l67 lab=MIR}
N 4740 -130 4740 -160 {lab=MIR}
N 4740 -160 4800 -160 {lab=MIR}
C {lab_pin.sym} 4700 -100 0 0 {name=l68 lab=PD}
N 4740 -100 4750 -100 {lab=VSS}
N 4750 -100 4750 -70 {lab=VSS}
N 4750 -70 4740 -70 {lab=VSS}
N 4740 -70 4740 -50 {lab=VSS}
C {lab_pin.sym} 4740 -50 0 0 {name=l69 lab=VSS}
N 4800 200 4790 200 {lab=VSS}
N 4790 200 4790 230 {lab=VSS}
N 4790 230 4800 230 {lab=VSS}
N 4800 230 4800 300 {lab=VSS}
N 4980 200 4990 200 {lab=VSS}
N 4990 200 4990 230 {lab=VSS}
N 4990 230 4980 230 {lab=VSS}
N 4980 230 4980 300 {lab=VSS}
N 4980 -570 4980 -450 {lab=VCARCM}
N 4980 -450 4980 170 {lab=VCARCM}
N 5020 -600 5040 -600 {lab=VCARCM}
N 5040 -600 5040 -450 {lab=VCARCM}
N 5040 -450 4980 -450 {lab=VCARCM}
N 5040 -450 5120 -450 {lab=VCARCM}
N 5120 -450 5120 -430 {lab=VCARCM}
N 5120 -450 5300 -450 {lab=VCARCM}
N 5300 -450 5380 -450 {lab=VCARCM}
N 5300 -450 5300 -430 {lab=VCARCM}
N 5120 -370 5120 -350 {lab=VSS}
C {lab_pin.sym} 5120 -350 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 5260 -400 0 0 {name=l71 lab=PD}
N 5300 -400 5310 -400 {lab=VSS}
N 5310 -400 5310 -370 {lab=VSS}
N 5310 -370 5300 -370 {lab=VSS}
N 5300 -370 5300 -350 {lab=VSS}
C {lab_pin.sym} 5300 -350 0 0 {name=l72 lab=VSS}
