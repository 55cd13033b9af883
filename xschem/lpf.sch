v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1.58 Meg in 16 segments of 98.6 k, 20 pF in 11 plates} 0 -220 0 0 0.3 0.3 {}
T {W 0.69 keeps CD error small} 0 -180 0 0 0.25 0.25 {}
T {30 x 30 um plates, 1.82 pF each} 0 280 0 0 0.25 0.25 {}
C {iopin.sym} -200 -100 0 1 {name=p1 lab=IN}
C {iopin.sym} -200 -60 0 1 {name=p2 lab=OUT}
C {iopin.sym} -200 -20 0 1 {name=p3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=0.69 L=208 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=S1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 0 0 0 {name=R2 W=0.69 L=208 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -30 0 0 {name=l4 lab=S1}
C {lab_pin.sym} 100 30 0 0 {name=l5 lab=S2}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R3 W=0.69 L=208 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l7 lab=S2}
C {lab_pin.sym} 200 30 0 0 {name=l8 lab=S3}
C {lab_pin.sym} 180 0 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R4 W=0.69 L=208 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l10 lab=S3}
C {lab_pin.sym} 300 30 0 0 {name=l11 lab=S4}
C {lab_pin.sym} 280 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R5 W=0.69 L=208 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l13 lab=S4}
C {lab_pin.sym} 400 30 0 0 {name=l14 lab=S5}
C {lab_pin.sym} 380 0 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 0 0 0 {name=R6 W=0.69 L=208 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -30 0 0 {name=l16 lab=S5}
C {lab_pin.sym} 500 30 0 0 {name=l17 lab=S6}
C {lab_pin.sym} 480 0 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R7 W=0.69 L=208 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l19 lab=S6}
C {lab_pin.sym} 600 30 0 0 {name=l20 lab=S7}
C {lab_pin.sym} 580 0 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 0 0 0 {name=R8 W=0.69 L=208 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -30 0 0 {name=l22 lab=S7}
C {lab_pin.sym} 700 30 0 0 {name=l23 lab=S8}
C {lab_pin.sym} 680 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 120 0 0 {name=R9 W=0.69 L=208 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 90 0 0 {name=l25 lab=S8}
C {lab_pin.sym} 0 150 0 0 {name=l26 lab=S9}
C {lab_pin.sym} -20 120 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 120 0 0 {name=R10 W=0.69 L=208 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 90 0 0 {name=l28 lab=S9}
C {lab_pin.sym} 100 150 0 0 {name=l29 lab=S10}
C {lab_pin.sym} 80 120 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 120 0 0 {name=R11 W=0.69 L=208 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 90 0 0 {name=l31 lab=S10}
C {lab_pin.sym} 200 150 0 0 {name=l32 lab=S11}
C {lab_pin.sym} 180 120 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 120 0 0 {name=R12 W=0.69 L=208 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 90 0 0 {name=l34 lab=S11}
C {lab_pin.sym} 300 150 0 0 {name=l35 lab=S12}
C {lab_pin.sym} 280 120 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 120 0 0 {name=R13 W=0.69 L=208 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 90 0 0 {name=l37 lab=S12}
C {lab_pin.sym} 400 150 0 0 {name=l38 lab=S13}
C {lab_pin.sym} 380 120 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 120 0 0 {name=R14 W=0.69 L=208 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 90 0 0 {name=l40 lab=S13}
C {lab_pin.sym} 500 150 0 0 {name=l41 lab=S14}
C {lab_pin.sym} 480 120 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 120 0 0 {name=R15 W=0.69 L=208 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 90 0 0 {name=l43 lab=S14}
C {lab_pin.sym} 600 150 0 0 {name=l44 lab=S15}
C {lab_pin.sym} 580 120 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 120 0 0 {name=R16 W=0.69 L=208 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 90 0 0 {name=l46 lab=S15}
C {lab_pin.sym} 700 150 0 0 {name=l47 lab=OUT}
C {lab_pin.sym} 680 120 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 240 0 0 {name=C1 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 210 0 0 {name=l49 lab=OUT}
C {lab_pin.sym} 0 270 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 240 0 0 {name=C2 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 60 210 0 0 {name=l51 lab=OUT}
C {lab_pin.sym} 60 270 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 240 0 0 {name=C3 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 120 210 0 0 {name=l53 lab=OUT}
C {lab_pin.sym} 120 270 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 240 0 0 {name=C4 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 180 210 0 0 {name=l55 lab=OUT}
C {lab_pin.sym} 180 270 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 240 0 0 {name=C5 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 240 210 0 0 {name=l57 lab=OUT}
C {lab_pin.sym} 240 270 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 240 0 0 {name=C6 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 210 0 0 {name=l59 lab=OUT}
C {lab_pin.sym} 300 270 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 240 0 0 {name=C7 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 360 210 0 0 {name=l61 lab=OUT}
C {lab_pin.sym} 360 270 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 240 0 0 {name=C8 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 420 210 0 0 {name=l63 lab=OUT}
C {lab_pin.sym} 420 270 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 240 0 0 {name=C9 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 480 210 0 0 {name=l65 lab=OUT}
C {lab_pin.sym} 480 270 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 240 0 0 {name=C10 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 540 210 0 0 {name=l67 lab=OUT}
C {lab_pin.sym} 540 270 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 240 0 0 {name=C11 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 210 0 0 {name=l69 lab=OUT}
C {lab_pin.sym} 600 270 0 0 {name=l70 lab=VSS}
