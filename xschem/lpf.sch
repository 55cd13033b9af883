v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {R 1.59 Meg, C 20 pF: 5 kHz} -200 -180 0 0 0.3 0.3 {}
C {iopin.sym} -300 -100 0 1 {name=p1 lab=IN}
C {iopin.sym} -300 -80 0 1 {name=p2 lab=OUT}
C {iopin.sym} -300 -60 0 1 {name=p3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=1 L=1000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=OUT}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C1 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l4 lab=OUT}
C {lab_pin.sym} 200 30 0 0 {name=l5 lab=VSS}
