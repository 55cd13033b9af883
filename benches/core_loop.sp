Multiplier loop gain at VO and closed-loop bandwidth

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
iref ibias vss 10u

* BENCH BIAS
vbench vbench 0 1.8
vcmsrc cmref 0 0.45
rcm cmref vcm 30k
vrep repsrc 0 0.45
irep vbench vc1rep 4.5u
xrep vc1rep vc1rep repsrc repsrc sky130_fd_pr__nfet_01v8_lvt W=4 L=6 nf=1
evc1 vc1src 0 vc1rep 0 1
vdvc vc2src vc1src 0.25
rvc1 vc1src vc1 20k
rvc2 vc2src vc2 20k

* CARRIER, AC ON GP AND GN
vvc vcsrc 0 1.25
vgp gps vcsrc dc 0 ac 0
vgn gns vcsrc dc 0 ac 0 180
rgp gps gp 2k
rgn gns gn 2k

* ELECTRODE, V1 = 100 MV
ev1p v1ps cmref vone 0 1
ev1n v1ns cmref vone 0 -1
vone vone 0 0.1
rv1p v1ps v1p 100
rv1n v1ns v1n 100

* MULTIPLIER
xotra inp inn outa vcm ibias pd vdd vss otra
xcore v1p v1n gp gn vc1 vc2 inp inn vo vcm vss core
xlpf vo demod vss lpf

* TIAN PROBE
vinj vo outa dc 0 ac 1
iinj 0 outa dc 0 ac 0

.control
save vo outa i(vinj)

* voltage injection, current injection, then the carrier port
ac dec 40 10k 1g
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10k 1g
alter @iinj[acmag] = 0
alter @vgp[acmag] = 1
alter @vgn[acmag] = 1
ac dec 40 10k 1g

* LOOP GAIN
* Tv = -v(outa)/v(vo) with the voltage source, Ti = -(1 + i(vinj))/i(vinj) with the current source.
setplot ac2
let tv = -ac1.v(outa) / ac1.v(vo)
let ti = -(1 + i(vinj)) / i(vinj)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loopmag = mag(loop)
let loopph = cph(loop) * 180 / pi
meas ac fugf when loopmag=1 fall=1
meas ac phugf find loopph at=fugf
meas ac loopdc find loopmag at=10k
let pm_deg = 180 + phugf
let ugf_mhz = fugf / 1e6

* BANDWIDTH
setplot ac3
let gain = mag(v(vo))
meas ac gainlf find gain at=10k
let gainrel = gain / gainlf
meas ac f3db when gainrel=0.70711 fall=1
let bw_mhz = f3db / 1e6

setplot ac2
print pm_deg
print ugf_mhz
setplot ac3
print bw_mhz
.endc
.end
