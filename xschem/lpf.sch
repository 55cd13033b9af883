v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RC LOW-PASS, 5 kHz} -30 -220 0 0 0.4 0.4 {}
T {1.58 Meg in 16 segments of 98.6 k, 20 pF in 11 plates} -30 -170 0 0 0.3 0.3 {}
T {W 0.69 keeps CD error small} 480 -170 0 0 0.25 0.25 {}
T {30 x 30 um plates, 1.82 pF each} -30 530 0 0 0.25 0.25 {}
N -200 0 -30 0 {lab=IN}
N 30 0 90 0 {lab=S1}
N 150 0 210 0 {lab=S2}
N 270 0 330 0 {lab=S3}
N 390 0 450 0 {lab=S4}
N 510 0 570 0 {lab=S5}
N 630 0 690 0 {lab=S6}
N 750 0 810 0 {lab=S7}
N 870 0 920 0 {lab=S8}
N 920 0 920 120 {lab=S8}
N 920 120 -80 120 {lab=S8}
N -80 120 -80 240 {lab=S8}
N -80 240 -30 240 {lab=S8}
N 30 240 90 240 {lab=S9}
N 150 240 210 240 {lab=S10}
N 270 240 330 240 {lab=S11}
N 390 240 450 240 {lab=S12}
N 510 240 570 240 {lab=S13}
N 630 240 690 240 {lab=S14}
N 750 240 810 240 {lab=S15}
N 0 20 0 60 {lab=VSS}
N 120 20 120 60 {lab=VSS}
N 240 20 240 60 {lab=VSS}
N 360 20 360 60 {lab=VSS}
N 480 20 480 60 {lab=VSS}
N 600 20 600 60 {lab=VSS}
N 720 20 720 60 {lab=VSS}
N 840 20 840 60 {lab=VSS}
N -130 60 0 60 {lab=VSS}
N 0 60 120 60 {lab=VSS}
N 120 60 240 60 {lab=VSS}
N 240 60 360 60 {lab=VSS}
N 360 60 480 60 {lab=VSS}
N 480 60 600 60 {lab=VSS}
N 600 60 720 60 {lab=VSS}
N 720 60 840 60 {lab=VSS}
N 0 260 0 300 {lab=VSS}
N 120 260 120 300 {lab=VSS}
N 240 260 240 300 {lab=VSS}
N 360 260 360 300 {lab=VSS}
N 480 260 480 300 {lab=VSS}
N 600 260 600 300 {lab=VSS}
N 720 260 720 300 {lab=VSS}
N 840 260 840 300 {lab=VSS}
N -130 300 0 300 {lab=VSS}
N 0 300 120 300 {lab=VSS}
N 120 300 240 300 {lab=VSS}
N 240 300 360 300 {lab=VSS}
N 360 300 480 300 {lab=VSS}
N 480 300 600 300 {lab=VSS}
N 600 300 720 300 {lab=VSS}
N 720 300 840 300 {lab=VSS}
N -130 60 -130 300 {lab=VSS}
N -130 300 -130 510 {lab=VSS}
N 870 240 900 240 {lab=OUT}
N 900 240 1600 240 {lab=OUT}
N 900 240 900 450 {lab=OUT}
N 0 450 150 450 {lab=OUT}
N 150 450 300 450 {lab=OUT}
N 300 450 450 450 {lab=OUT}
N 450 450 600 450 {lab=OUT}
N 600 450 750 450 {lab=OUT}
N 750 450 900 450 {lab=OUT}
N 900 450 1050 450 {lab=OUT}
N 1050 450 1200 450 {lab=OUT}
N 1200 450 1350 450 {lab=OUT}
N 1350 450 1500 450 {lab=OUT}
N -200 510 -130 510 {lab=VSS}
N -130 510 0 510 {lab=VSS}
N 0 510 150 510 {lab=VSS}
N 150 510 300 510 {lab=VSS}
N 300 510 450 510 {lab=VSS}
N 450 510 600 510 {lab=VSS}
N 600 510 750 510 {lab=VSS}
N 750 510 900 510 {lab=VSS}
N 900 510 1050 510 {lab=VSS}
N 1050 510 1200 510 {lab=VSS}
N 1200 510 1350 510 {lab=VSS}
N 1350 510 1500 510 {lab=VSS}
C {iopin.sym} -200 0 0 1 {name=p1 lab=IN}
C {iopin.sym} 1600 240 0 0 {name=p2 lab=OUT}
C {iopin.sym} -200 510 0 1 {name=p3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 3 0 {name=R1 W=0.69 L=208 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 120 0 3 0 {name=R2 W=0.69 L=208 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 240 0 3 0 {name=R3 W=0.69 L=208 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 360 0 3 0 {name=R4 W=0.69 L=208 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 480 0 3 0 {name=R5 W=0.69 L=208 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 0 3 0 {name=R6 W=0.69 L=208 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 720 0 3 0 {name=R7 W=0.69 L=208 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 840 0 3 0 {name=R8 W=0.69 L=208 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 240 3 0 {name=R9 W=0.69 L=208 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 120 240 3 0 {name=R10 W=0.69 L=208 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 240 240 3 0 {name=R11 W=0.69 L=208 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 360 240 3 0 {name=R12 W=0.69 L=208 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 480 240 3 0 {name=R13 W=0.69 L=208 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 240 3 0 {name=R14 W=0.69 L=208 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 720 240 3 0 {name=R15 W=0.69 L=208 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 840 240 3 0 {name=R16 W=0.69 L=208 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 480 0 0 {name=C1 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 480 0 0 {name=C2 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 480 0 0 {name=C3 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 480 0 0 {name=C4 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 480 0 0 {name=C5 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 480 0 0 {name=C6 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 480 0 0 {name=C7 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 480 0 0 {name=C8 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 480 0 0 {name=C9 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 480 0 0 {name=C10 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 480 0 0 {name=C11 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_wire.sym} 60 0 0 0 {name=l1 lab=S1}
C {lab_wire.sym} 180 0 0 0 {name=l2 lab=S2}
C {lab_wire.sym} 300 0 0 0 {name=l3 lab=S3}
C {lab_wire.sym} 420 0 0 0 {name=l4 lab=S4}
C {lab_wire.sym} 540 0 0 0 {name=l5 lab=S5}
C {lab_wire.sym} 660 0 0 0 {name=l6 lab=S6}
C {lab_wire.sym} 780 0 0 0 {name=l7 lab=S7}
C {lab_wire.sym} 440 120 0 0 {name=l8 lab=S8}
C {lab_wire.sym} 60 240 0 0 {name=l9 lab=S9}
C {lab_wire.sym} 180 240 0 0 {name=l10 lab=S10}
C {lab_wire.sym} 300 240 0 0 {name=l11 lab=S11}
C {lab_wire.sym} 420 240 0 0 {name=l12 lab=S12}
C {lab_wire.sym} 540 240 0 0 {name=l13 lab=S13}
C {lab_wire.sym} 660 240 0 0 {name=l14 lab=S14}
C {lab_wire.sym} 780 240 0 0 {name=l15 lab=S15}
