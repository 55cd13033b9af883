Carrier adder alone: follower bandwidth from CARP to GP with the core gates as load

.param vcarcm=0.3

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vpd pd 0 0
ibias ibias 0 10u

* CARRIER
* Both inputs sit at the typical VCARCM and are driven through the 1 kohm that the port allows.
vcarrier carrier 0 dc {vcarcm} ac 1
vcarn carn_source 0 {vcarcm}
rcarp carrier carp 1k
rcarn carn_source carn 1k

xdut carp carn gp gn ibias pd vdd 0 adder

* CORE GATE LOAD
* Two W=4 L=6 gates on each output, channel at 0.45 V, and the estimated wire between the blocks.
vload vload 0 0.45
xgp1 vload gp vload vload sky130_fd_pr__nfet_01v8_lvt W=4 L=6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
xgp2 vload gp vload vload sky130_fd_pr__nfet_01v8_lvt W=4 L=6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
xgn1 vload gn vload vload sky130_fd_pr__nfet_01v8_lvt W=4 L=6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
xgn2 vload gn vload vload sky130_fd_pr__nfet_01v8_lvt W=4 L=6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
cwgp gp 0 15f
cwgn gn 0 15f

.control
save gp gn
ac dec 40 100k 2g
let h = mag(v(gp))
meas ac h0 find h at=100k
let hrel = h / h0
meas ac f3db when hrel=0.70711 fall=1
let bw_mhz = f3db / 1e6
let gain = h0
print bw_mhz gain
.endc
.end
