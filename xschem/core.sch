v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {COMMUTATOR} -20 -260 0 0 0.4 0.4 {}
T {FEEDBACK} 1630 -260 0 0 0.4 0.4 {}
T {Each triode device is two W=2 L=6 units (A, B), as drawn in the common-centroid rows.
Bodies at VCM in an isolated p-well, whose deep n-well goes to VDD.
No device terminal carries VDD, so the VDD port has no connection here.} -150 280 0 0 0.25 0.25 {}
T {M1: K 170 uA/V2,
long for matching} -20 170 0 0 0.2 0.2 {}
T {M2: same as M1} 280 170 0 0 0.2 0.2 {}
T {MD: dummy, off,
loads both inputs alike} 580 170 0 0 0.2 0.2 {}
T {M3: same as M1} 930 170 0 0 0.2 0.2 {}
T {M4: same as M1} 1230 170 0 0 0.2 0.2 {}
T {M5: feedback,
same as M1} 1630 170 0 0 0.2 0.2 {}
T {M6: feedback,
same as M1} 1930 170 0 0 0.2 0.2 {}
N -250 -100 50 -100 {lab=V1P}
N 50 -100 1000 -100 {lab=V1P}
N -250 -140 350 -140 {lab=V1N}
N 350 -140 1300 -140 {lab=V1N}
N 1700 -100 2000 -100 {lab=OUT}
N 2000 -100 2300 -100 {lab=OUT}
N 50 140 350 140 {lab=INP}
N 350 140 650 140 {lab=INP}
N 650 140 1700 140 {lab=INP}
N 1700 140 2300 140 {lab=INP}
N 825 100 1000 100 {lab=INN}
N 1000 100 1300 100 {lab=INN}
N 1300 100 2000 100 {lab=INN}
N 2000 100 2300 100 {lab=INN}
N -20 -30 -20 -60 {lab=V1P}
N 120 -30 120 -60 {lab=V1P}
N -20 -60 50 -60 {lab=V1P}
N 50 -60 120 -60 {lab=V1P}
N 50 -60 50 -100 {lab=V1P}
N -20 30 -20 60 {lab=INP}
N 120 30 120 60 {lab=INP}
N -20 60 50 60 {lab=INP}
N 50 60 120 60 {lab=INP}
N 50 60 50 140 {lab=INP}
N 20 0 50 0 {lab=GP}
N 50 0 80 0 {lab=GP}
N 50 0 50 30 {lab=GP}
N -20 0 -50 0 {lab=VCM}
N 120 0 150 0 {lab=VCM}
N 280 -30 280 -60 {lab=V1N}
N 420 -30 420 -60 {lab=V1N}
N 280 -60 350 -60 {lab=V1N}
N 350 -60 420 -60 {lab=V1N}
N 350 -60 350 -140 {lab=V1N}
N 280 30 280 60 {lab=INP}
N 420 30 420 60 {lab=INP}
N 280 60 350 60 {lab=INP}
N 350 60 420 60 {lab=INP}
N 350 60 350 140 {lab=INP}
N 320 0 350 0 {lab=GN}
N 350 0 380 0 {lab=GN}
N 350 0 350 30 {lab=GN}
N 280 0 250 0 {lab=VCM}
N 420 0 450 0 {lab=VCM}
N 580 30 580 60 {lab=INP}
N 720 30 720 60 {lab=INP}
N 580 60 650 60 {lab=INP}
N 650 60 720 60 {lab=INP}
N 650 60 650 140 {lab=INP}
N 580 -30 580 -60 {lab=INN}
N 720 -30 720 -60 {lab=INN}
N 580 -60 720 -60 {lab=INN}
N 720 -60 825 -60 {lab=INN}
N 825 -60 825 100 {lab=INN}
N 620 0 650 0 {lab=VSS}
N 650 0 680 0 {lab=VSS}
N 650 0 650 30 {lab=VSS}
N 580 0 550 0 {lab=VCM}
N 720 0 750 0 {lab=VCM}
N 930 -30 930 -60 {lab=V1P}
N 1070 -30 1070 -60 {lab=V1P}
N 930 -60 1000 -60 {lab=V1P}
N 1000 -60 1070 -60 {lab=V1P}
N 1000 -60 1000 -100 {lab=V1P}
N 930 30 930 60 {lab=INN}
N 1070 30 1070 60 {lab=INN}
N 930 60 1000 60 {lab=INN}
N 1000 60 1070 60 {lab=INN}
N 1000 60 1000 100 {lab=INN}
N 970 0 1000 0 {lab=GN}
N 1000 0 1030 0 {lab=GN}
N 1000 0 1000 30 {lab=GN}
N 930 0 900 0 {lab=VCM}
N 1070 0 1100 0 {lab=VCM}
N 1230 -30 1230 -60 {lab=V1N}
N 1370 -30 1370 -60 {lab=V1N}
N 1230 -60 1300 -60 {lab=V1N}
N 1300 -60 1370 -60 {lab=V1N}
N 1300 -60 1300 -140 {lab=V1N}
N 1230 30 1230 60 {lab=INN}
N 1370 30 1370 60 {lab=INN}
N 1230 60 1300 60 {lab=INN}
N 1300 60 1370 60 {lab=INN}
N 1300 60 1300 100 {lab=INN}
N 1270 0 1300 0 {lab=GP}
N 1300 0 1330 0 {lab=GP}
N 1300 0 1300 30 {lab=GP}
N 1230 0 1200 0 {lab=VCM}
N 1370 0 1400 0 {lab=VCM}
N 1630 -30 1630 -60 {lab=OUT}
N 1770 -30 1770 -60 {lab=OUT}
N 1630 -60 1700 -60 {lab=OUT}
N 1700 -60 1770 -60 {lab=OUT}
N 1700 -60 1700 -100 {lab=OUT}
N 1630 30 1630 60 {lab=INP}
N 1770 30 1770 60 {lab=INP}
N 1630 60 1700 60 {lab=INP}
N 1700 60 1770 60 {lab=INP}
N 1700 60 1700 140 {lab=INP}
N 1670 0 1700 0 {lab=VC1}
N 1700 0 1730 0 {lab=VC1}
N 1700 0 1700 30 {lab=VC1}
N 1630 0 1600 0 {lab=VCM}
N 1770 0 1800 0 {lab=VCM}
N 1930 -30 1930 -60 {lab=OUT}
N 2070 -30 2070 -60 {lab=OUT}
N 1930 -60 2000 -60 {lab=OUT}
N 2000 -60 2070 -60 {lab=OUT}
N 2000 -60 2000 -100 {lab=OUT}
N 1930 30 1930 60 {lab=INN}
N 2070 30 2070 60 {lab=INN}
N 1930 60 2000 60 {lab=INN}
N 2000 60 2070 60 {lab=INN}
N 2000 60 2000 100 {lab=INN}
N 1970 0 2000 0 {lab=VC2}
N 2000 0 2030 0 {lab=VC2}
N 2000 0 2000 30 {lab=VC2}
N 1930 0 1900 0 {lab=VCM}
N 2070 0 2100 0 {lab=VCM}
C {iopin.sym} -250 -100 0 1 {name=p1 lab=V1P}
C {iopin.sym} -250 -140 0 1 {name=p2 lab=V1N}
C {iopin.sym} -250 250 0 1 {name=p3 lab=GP}
C {iopin.sym} -250 280 0 1 {name=p4 lab=GN}
C {iopin.sym} -250 310 0 1 {name=p5 lab=VC1}
C {iopin.sym} -250 340 0 1 {name=p6 lab=VC2}
C {iopin.sym} 2300 140 0 0 {name=p7 lab=INP}
C {iopin.sym} 2300 100 0 0 {name=p8 lab=INN}
C {iopin.sym} 2300 -100 0 0 {name=p9 lab=OUT}
C {iopin.sym} -250 370 0 1 {name=p10 lab=VCM}
C {iopin.sym} -250 400 0 1 {name=p11 lab=VDD}
C {iopin.sym} -250 430 0 1 {name=p12 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 1 {name=M1A W=2 L=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=M1B W=2 L=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 50 30 0 0 {name=l1 lab=GP}
C {lab_pin.sym} -50 0 0 0 {name=l2 lab=VCM}
C {lab_pin.sym} 150 0 0 1 {name=l3 lab=VCM}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 1 {name=M2A W=2 L=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M2B W=2 L=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 350 30 0 0 {name=l4 lab=GN}
C {lab_pin.sym} 250 0 0 0 {name=l5 lab=VCM}
C {lab_pin.sym} 450 0 0 1 {name=l6 lab=VCM}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 950 0 0 1 {name=M3A W=2 L=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1050 0 0 0 {name=M3B W=2 L=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 30 0 0 {name=l10 lab=GN}
C {lab_pin.sym} 900 0 0 0 {name=l11 lab=VCM}
C {lab_pin.sym} 1100 0 0 1 {name=l12 lab=VCM}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1250 0 0 1 {name=M4A W=2 L=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1350 0 0 0 {name=M4B W=2 L=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 30 0 0 {name=l13 lab=GP}
C {lab_pin.sym} 1200 0 0 0 {name=l14 lab=VCM}
C {lab_pin.sym} 1400 0 0 1 {name=l15 lab=VCM}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1650 0 0 1 {name=M5A W=2 L=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1750 0 0 0 {name=M5B W=2 L=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 30 0 0 {name=l16 lab=VC1}
C {lab_pin.sym} 1600 0 0 0 {name=l17 lab=VCM}
C {lab_pin.sym} 1800 0 0 1 {name=l18 lab=VCM}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1950 0 0 1 {name=M6A W=2 L=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2050 0 0 0 {name=M6B W=2 L=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2000 30 0 0 {name=l19 lab=VC2}
C {lab_pin.sym} 1900 0 0 0 {name=l20 lab=VCM}
C {lab_pin.sym} 2100 0 0 1 {name=l21 lab=VCM}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 2 0 {name=MDA W=2 L=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 2 1 {name=MDB W=2 L=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 650 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 550 0 0 0 {name=l8 lab=VCM}
C {lab_pin.sym} 750 0 0 1 {name=l9 lab=VCM}
