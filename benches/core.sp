Multiplier core alone: feedback conductance difference g6 - g5 at VC2 - VC1 = 0.25 V

.param vcm=0.45 vc1=1.1 vc2=1.35 vc=1.2

* BIAS
* The levels are those of the bias block at typical. The difference g6 - g5 is K (VC2 - VC1)
* in triode and does not depend on where VC1 sits against the threshold.
vdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
vvc1 vc1 0 {vc1}
vvc2 vc2 0 {vc2}
vgp gp 0 {vc}
vgn gn 0 {vc}
vv1p v1p vcm 0
vv1n v1n vcm 0

* VIRTUAL GROUNDS
* INP and INN are held at VCM through sources that read the feedback currents.
vinp inp vcm 0
vinn inn vcm 0
vout out vcm 0

xdut v1p v1n gp gn vc1 vc2 inp inn out vcm vdd 0 core

.control
save i(vinp) i(vinn)
dc vout -0.01 0.01 0.02
let g5 = (i(vinp)[1] - i(vinp)[0]) / 0.02
let g6 = (i(vinn)[1] - i(vinn)[0]) / 0.02
let g5_us = g5 * 1e6
let g6_us = g6 * 1e6
let gdiff_us = (g6 - g5) * 1e6
print g5_us g6_us gdiff_us
.endc
.end
