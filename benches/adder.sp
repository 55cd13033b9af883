adder testbench: follower gain, bandwidth, error against VC, source margin, supply current

* SUPPLIES
VDDB vddb 0 {vdd}
VDDA vdda 0 {vdd}
VREFS vrefs 0 {vdd}
VIBS vibs 0 {vdd}

* REFERENCE
IREFB refg 0 10u
XMR0 refg refg vrefs vrefs sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 mult=1
XMR1 iref refg vrefs vrefs sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 mult=1

* The transient starts powered down from the PWL, while the DC value keeps the other analyses active.
VPD pdsrc 0 DC 0 PWL(0 {vdd} 1u {vdd} 1.002u 0)
RPD pdsrc pd 1k

XBIAS iref pd vcm vc vc1 vc2 vcarcm vth ibo iba ibc 0 0 0 vddb 0 bias
CVCM vcm 0 5p
CCAR vcarcm 0 5p
XLO ibo ibo vibs vibs sky130_fd_pr__pfet_01v8 W=16 L=1 nf=1 mult=1
XLC ibc ibc vibs vibs sky130_fd_pr__pfet_01v8 W=16 L=1 nf=1 mult=1

* CARRIER
* v2 rides on the bias block's own VCARCM and reaches each gate through 1 kohm.
V2 v2 0 DC 0 AC 1 SIN(0 0.1 1meg)
BCP carsp 0 V=v(vcarcm)+v(v2)
BCN carsn 0 V=v(vcarcm)-v(v2)
RCP carsp carp 1k
RCN carsn carn 1k

XADD carp carn gp gn iba pd vdda 0 adder

* CORE GATE LOAD
XM1 vcm gp vcm vcm sky130_fd_pr__nfet_01v8_lvt W=4 L=6 nf=1 mult=1
XM4 vcm gp vcm vcm sky130_fd_pr__nfet_01v8_lvt W=4 L=6 nf=1 mult=1
XM2 vcm gn vcm vcm sky130_fd_pr__nfet_01v8_lvt W=4 L=6 nf=1 mult=1
XM3 vcm gn vcm vcm sky130_fd_pr__nfet_01v8_lvt W=4 L=6 nf=1 mult=1
CWP gp 0 10f
CWN gn 0 10f

* REPLICAS
* Copies of MSP1, MSN1 and MFP on the adder's port voltages, for Vdsat and Vt once the
* adder is extracted and its devices are renumbered.
ERGP rgp 0 gp 0 1
ERGN rgn 0 gn 0 1
ERIB rib 0 iba 0 1
ERVDD rvdd 0 vdda 0 1
ERCP rcarp 0 carp 0 1
XRSP rgp rib rvdd rvdd sky130_fd_pr__pfet_01v8 W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 mult=1
XRSN rgn rib rvdd rvdd sky130_fd_pr__pfet_01v8 W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 mult=1
XRFP 0 rcarp rgp rgp sky130_fd_pr__pfet_01v8 W=80 L=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 mult=1

.control
* SUPPLY CURRENT
save i(vdda) v(gp) v(gn) v(vc)
tran 2n 6u
meas tran iadd avg i(vdda) from=4u to=6u
meas tran iaddpd avg i(vdda) from=0.3u to=0.9u
let iq_ua = -1e6 * iadd
let ipd_na = -1e9 * iaddpd
print iq_ua ipd_na

* GAIN AND MARGINS
save v(gp) v(gn) v(vc) v(vcarcm) v(carp) v(vdda) @m.xrsp.msky130_fd_pr__pfet_01v8[vdsat] @m.xrsn.msky130_fd_pr__pfet_01v8[vdsat] @m.xrfp.msky130_fd_pr__pfet_01v8[vth]
dc V2 -0.1 0.1 0.05
meas dc gp_lo find v(gp) at=-0.1
meas dc gp_hi find v(gp) at=0.1
meas dc gn_lo find v(gn) at=-0.1
meas dc gn_hi find v(gn) at=0.1
meas dc gp_mid find v(gp) at=0
meas dc gn_mid find v(gn) at=0
meas dc vc_v find v(vc) at=0
meas dc vcarcm_v find v(vcarcm) at=0
let gain_p = (gp_hi - gp_lo) / 0.2
let gain_n = (gn_lo - gn_hi) / 0.2
let gain = gain_p
if gain_n < gain
  let gain = gain_n
end
print gain_p gain_n gain
let err_p = abs(gp_mid - vc_v)
let err_n = abs(gn_mid - vc_v)
let gp_err_mv = 1000 * err_p
if err_n > err_p
  let gp_err_mv = 1000 * err_n
end
print gp_err_mv

* Each source is worst at its follower's highest output.
let margin_p = v(vdda) - v(gp) - abs(@m.xrsp.msky130_fd_pr__pfet_01v8[vdsat])
let margin_n = v(vdda) - v(gn) - abs(@m.xrsn.msky130_fd_pr__pfet_01v8[vdsat])
let src_margin_mv = 1000 * vecmin(margin_p)
if vecmin(margin_n) < vecmin(margin_p)
  let src_margin_mv = 1000 * vecmin(margin_n)
end
print src_margin_mv
meas dc vt_follower find @m.xrfp.msky130_fd_pr__pfet_01v8[vth] at=0
meas dc carp_v find v(carp) at=0
let follower_ov_mv = 1000 * (gp_mid - carp_v - abs(vt_follower))
print follower_ov_mv

* BANDWIDTH
ac dec 40 1k 1g
let hp = mag(v(gp))
meas ac h0 find hp at=10k
let h3 = h0 / sqrt(2)
meas ac bw when hp=h3 fall=1
let bw_mhz = bw / 1e6
print bw_mhz
.endc
.end
