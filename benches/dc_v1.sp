Multiplier DC transfer in v1 on the whole analog path: linearity, triode headroom, bias margins

.include netlist/demod.spice
.include netlist/wire_loads.spice
.include build/rtl/standard_cells.spice
.include benches/reference.spice
.param v2=0.1

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vrefsup refsup 0 {vdd}
xreference iref refsup bench_reference
vpd pd 0 0
vcpol cpol 0 0

* ELECTRODE
vone v1 0 0
evcm vcm_sense 0 vcm 0 1
ev1p v1p_source vcm_sense v1 0 1
ev1n v1n_source vcm_sense v1 0 -1
rv1p v1p_source v1p 100
rv1n v1n_source v1n 100

* CARRIER, V2 = 100 MV DC
ecarp carp_source vcarcm 0 0 1
vcarp carp_offset carp_source {v2}
vcarn carn_offset carn_source {-v2}
ecarn carn_source vcarcm 0 0 1
rcarp carp_offset carp 1k
rcarn carn_offset carn 1k

xdut v1p v1n carp carn cpol iref pd vcm vcarcm demod flag_raw vdd 0 demod
cvcm vcm 0 5p
cvcarcm vcarcm 0 5p
cdemod demod 0 1p

* TRIODE REPLICAS
* Each replica copies one unit of a core device (W = 2) and its terminals, drain on the higher channel
* node, so its threshold is read at the same bias whatever extraction names the
* core devices.
bh1 h1 0 v = max(v(v1p), v(xdut.xchannel.inp))
bl1 l1 0 v = min(v(v1p), v(xdut.xchannel.inp))
bh2 h2 0 v = max(v(v1n), v(xdut.xchannel.inp))
bl2 l2 0 v = min(v(v1n), v(xdut.xchannel.inp))
bh3 h3 0 v = max(v(v1p), v(xdut.xchannel.inn))
bl3 l3 0 v = min(v(v1p), v(xdut.xchannel.inn))
bh4 h4 0 v = max(v(v1n), v(xdut.xchannel.inn))
bl4 l4 0 v = min(v(v1n), v(xdut.xchannel.inn))
bh5 h5 0 v = max(v(xdut.xchannel.vo), v(xdut.xchannel.inp))
bl5 l5 0 v = min(v(xdut.xchannel.vo), v(xdut.xchannel.inp))
bh6 h6 0 v = max(v(xdut.xchannel.vo), v(xdut.xchannel.inn))
bl6 l6 0 v = min(v(xdut.xchannel.vo), v(xdut.xchannel.inn))
egp rgp 0 xdut.xchannel.gp 0 1
egn rgn 0 xdut.xchannel.gn 0 1
evc1 rvc1 0 xdut.vc1 0 1
evc2 rvc2 0 xdut.vc2 0 1
ebody rbody 0 vcm 0 1
xr1 h1 rgp l1 rbody sky130_fd_pr__nfet_01v8_lvt W=2 L=6 nf=1 mult=1
xr2 h2 rgn l2 rbody sky130_fd_pr__nfet_01v8_lvt W=2 L=6 nf=1 mult=1
xr3 h3 rgn l3 rbody sky130_fd_pr__nfet_01v8_lvt W=2 L=6 nf=1 mult=1
xr4 h4 rgp l4 rbody sky130_fd_pr__nfet_01v8_lvt W=2 L=6 nf=1 mult=1
xr5 h5 rvc1 l5 rbody sky130_fd_pr__nfet_01v8_lvt W=2 L=6 nf=1 mult=1
xr6 h6 rvc2 l6 rbody sky130_fd_pr__nfet_01v8_lvt W=2 L=6 nf=1 mult=1

* FOLLOWER SOURCE REPLICAS
* Copies of the adder's current sources MSP1 and MSN1 on their port voltages, for Vdsat.
esgp rsgp 0 xdut.xchannel.gp 0 1
esgn rsgn 0 xdut.xchannel.gn 0 1
esib rsib 0 xdut.ib_adder 0 1
esvdd rsvdd 0 vdd 0 1
xrsp rsgp rsib rsvdd rsvdd sky130_fd_pr__pfet_01v8 W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 mult=1
xrsn rsgn rsib rsvdd rsvdd sky130_fd_pr__pfet_01v8 W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 mult=1

* LADDER FEED REPLICA
* A copy of the bias block's XMPL on its gate and drain (rvc2 above), for Vdsat.
erpb rpb 0 xdut.xbias.pb 0 1
xrpl rvc2 rpb rsvdd rsvdd sky130_fd_pr__pfet_01v8 W=128 L=1 nf=1 ad=37.12 as=37.12 pd=256.58 ps=256.58 nrd=0.00227 nrs=0.00227 mult=1

.control
save all @m.xr1.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xr2.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xr3.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xr4.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xr5.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xr6.msky130_fd_pr__nfet_01v8_lvt[vth]
save @m.xrpl.msky130_fd_pr__pfet_01v8[vdsat] @m.xrsp.msky130_fd_pr__pfet_01v8[vdsat] @m.xrsn.msky130_fd_pr__pfet_01v8[vdsat]
dc vone -0.1 0.1 0.005

* HEADROOM
* Vgs - Vt - Vds of each device, with Vds taken from the higher channel node
let headroom1 = v(rgp) - v(h1) - @m.xr1.msky130_fd_pr__nfet_01v8_lvt[vth]
let headroom2 = v(rgn) - v(h2) - @m.xr2.msky130_fd_pr__nfet_01v8_lvt[vth]
let headroom3 = v(rgn) - v(h3) - @m.xr3.msky130_fd_pr__nfet_01v8_lvt[vth]
let headroom4 = v(rgp) - v(h4) - @m.xr4.msky130_fd_pr__nfet_01v8_lvt[vth]
let headroom5 = v(rvc1) - v(h5) - @m.xr5.msky130_fd_pr__nfet_01v8_lvt[vth]
let headroom6 = v(rvc2) - v(h6) - @m.xr6.msky130_fd_pr__nfet_01v8_lvt[vth]

* Linearity and headroom come from the post script, which reads this table
let vo = v(xdut.xchannel.vo) - v(vcm)
set wr_singlescale
set wr_vecnames
let electrode = v(v1)
wrdata dc_v1.txt electrode vo headroom1 headroom2 headroom3 headroom4 headroom5 headroom6

* BIAS MARGINS
* Vds - Vdsat of the ladder feed and the two follower sources
let feed = v(vdd) - v(xdut.vc2) - abs(@m.xrpl.msky130_fd_pr__pfet_01v8[vdsat])
let source_p = v(vdd) - v(xdut.xchannel.gp) - abs(@m.xrsp.msky130_fd_pr__pfet_01v8[vdsat])
let source_n = v(vdd) - v(xdut.xchannel.gn) - abs(@m.xrsn.msky130_fd_pr__pfet_01v8[vdsat])
let feed_margin_mv = vecmin(feed) * 1000
let source_margin_mv = vecmin(source_p) * 1000
if vecmin(source_n) * 1000 < source_margin_mv
  let source_margin_mv = vecmin(source_n) * 1000
end
let vcarcm_mv = mean(v(vcarcm)) * 1000
print feed_margin_mv source_margin_mv vcarcm_mv
.endc
.end
