Multiplier DC transfer in v1, linearity and triode headroom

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

* CARRIER, V2 = 100 MV DC
vvc vcsrc 0 1.25
vgp gps vcsrc 0.1
vgn vcsrc gns 0.1
rgp gps gp 2k
rgn gns gn 2k

* ELECTRODE
vone vone 0 0
ev1p v1ps cmref vone 0 1
ev1n v1ns cmref vone 0 -1
rv1p v1ps v1p 100
rv1n v1ns v1n 100

* MULTIPLIER
xotra inp inn vo vcm ibias pd vdd vss otra
xcore v1p v1n gp gn vc1 vc2 inp inn vo vcm vss core
xlpf vo demod vss lpf

* TRIODE REPLICAS
* Each replica copies one core device's terminals, drain on the higher channel node, so that its
* vth is read at the same bias after extraction renames the core devices.
bh1 h1 0 v = max(v(v1p), v(inp))
bl1 l1 0 v = min(v(v1p), v(inp))
bh2 h2 0 v = max(v(v1n), v(inp))
bl2 l2 0 v = min(v(v1n), v(inp))
bh3 h3 0 v = max(v(v1p), v(inn))
bl3 l3 0 v = min(v(v1p), v(inn))
bh4 h4 0 v = max(v(v1n), v(inn))
bl4 l4 0 v = min(v(v1n), v(inn))
bh5 h5 0 v = max(v(vo), v(inp))
bl5 l5 0 v = min(v(vo), v(inp))
bh6 h6 0 v = max(v(vo), v(inn))
bl6 l6 0 v = min(v(vo), v(inn))
egp rgp 0 gp 0 1
egn rgn 0 gn 0 1
evc1r rvc1 0 vc1 0 1
evc2r rvc2 0 vc2 0 1
ebody rbody 0 vcm 0 1
xr1 h1 rgp l1 rbody sky130_fd_pr__nfet_01v8_lvt W=4 L=6 nf=1
xr2 h2 rgn l2 rbody sky130_fd_pr__nfet_01v8_lvt W=4 L=6 nf=1
xr3 h3 rgn l3 rbody sky130_fd_pr__nfet_01v8_lvt W=4 L=6 nf=1
xr4 h4 rgp l4 rbody sky130_fd_pr__nfet_01v8_lvt W=4 L=6 nf=1
xr5 h5 rvc1 l5 rbody sky130_fd_pr__nfet_01v8_lvt W=4 L=6 nf=1
xr6 h6 rvc2 l6 rbody sky130_fd_pr__nfet_01v8_lvt W=4 L=6 nf=1

.control
save all @m.xr1.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xr2.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xr3.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xr4.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xr5.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xr6.msky130_fd_pr__nfet_01v8_lvt[vth]
dc vone -0.1 0.1 0.005

* LEAST-SQUARES LINE
let x = v(vone)
let y = v(vo) - v(cmref)
let xm = mean(x)
let ym = mean(y)
let slope = mean((x - xm) * (y - ym)) / mean((x - xm) * (x - xm))
let fit = ym + slope * (x - xm)
let nonlin_pct = vecmax(abs(y - fit)) / 0.16 * 100
let gain_err_pct = (slope / 1.6 - 1) * 100

* HEADROOM
let hr1 = v(rgp) - v(h1) - @m.xr1.msky130_fd_pr__nfet_01v8_lvt[vth]
let hr2 = v(rgn) - v(h2) - @m.xr2.msky130_fd_pr__nfet_01v8_lvt[vth]
let hr3 = v(rgn) - v(h3) - @m.xr3.msky130_fd_pr__nfet_01v8_lvt[vth]
let hr4 = v(rgp) - v(h4) - @m.xr4.msky130_fd_pr__nfet_01v8_lvt[vth]
let hr5 = v(rvc1) - v(h5) - @m.xr5.msky130_fd_pr__nfet_01v8_lvt[vth]
let hr6 = v(rvc2) - v(h6) - @m.xr6.msky130_fd_pr__nfet_01v8_lvt[vth]
let headroom_mv = vecmin(hr1) * 1000
foreach vector hr2 hr3 hr4 hr5 hr6
  if vecmin($vector) * 1000 < headroom_mv
    let headroom_mv = vecmin($vector) * 1000
  end
end
let headroom_m5_mv = vecmin(hr5) * 1000
let vo_fs_mv = (y[40] - y[0]) / 2 * 1000

print nonlin_pct
print gain_err_pct
print headroom_mv
print headroom_m5_mv
print vo_fs_mv
.endc
.end
