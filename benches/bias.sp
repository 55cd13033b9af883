bias testbench: taps, feed margin, supply and power-down current, wake-up

* SUPPLIES
VDD vdd 0 {vdd}
VREFS vrefs 0 {vdd}
VIBS vibs 0 {vdd}

* REFERENCE
* A pfet mirror on its own supply, so the pin rises to vrefs when bias opens it.
IREFB refg 0 10u
XMR0 refg refg vrefs vrefs sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 mult=1
XMR1 refd refg vrefs vrefs sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 mult=1
VIREF refd iref 0

* POWER-DOWN
* The transient starts powered down from the PWL, while the DC value keeps the AC analyses active.
VPD pdsrc 0 DC 0 PWL(0 {vdd} 2u {vdd} 2.002u 0)
RPD pdsrc pd 1k

XDUT iref pd vcm vc vc1 vc2 vcarcm vth ibo iba ibc 0 0 0 vdd 0 bias

* BUFFER PROBE
* AC current into the replica output, zero at DC, for the VCARCM buffer loop.
IPROBE 0 xdut.vcarrep DC 0 AC 1
* The same for the VCM follower, from its gate; switched on after the buffer runs.
IPROBEV 0 xdut.vg DC 0 AC 0

* LOADS
CVCM vcm 0 5p
CCAR vcarcm 0 5p
CVC vc 0 20f
XM5 vcm vc1 vcm vcm sky130_fd_pr__nfet_01v8_lvt W=4 L=6 nf=1 mult=1
XM6 vcm vc2 vcm vcm sky130_fd_pr__nfet_01v8_lvt W=4 L=6 nf=1 mult=1
XCMP 0 vth 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 mult=1
VIBO ibo_s ibo 0
VIBA iba_s iba 0
VIBC ibc_s ibc 0
XLO ibo_s ibo_s vibs vibs sky130_fd_pr__pfet_01v8 W=16 L=1 nf=1 mult=1
XLA iba_s iba_s vibs vibs sky130_fd_pr__pfet_01v8 W=40 L=1 nf=1 mult=1
XLC ibc_s ibc_s vibs vibs sky130_fd_pr__pfet_01v8 W=16 L=1 nf=1 mult=1

* REPLICAS
* Copies of XMREP and XMPL on the cell's nets, read for vth and vdsat, since the extracted
* cell keeps no device names.
ERVC2 rvc2 0 vc2 0 1
ERVCM rvcm 0 vcm 0 1
ERPB rpb 0 xdut.pb 0 1
ERVDD rvdd 0 vdd 0 1
XRREP rvc2 rvc2 rvcm rvcm sky130_fd_pr__nfet_01v8_lvt W=3.3 L=6 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18 nrd=0.0879 nrs=0.0879 mult=1
XRPL rvc2 rpb rvdd rvdd sky130_fd_pr__pfet_01v8 W=128 L=1 nf=1 ad=37.12 as=37.12 pd=256.58 ps=256.58 nrd=0.00227 nrs=0.00227 mult=1

.control
save v(vdd) @m.xrrep.msky130_fd_pr__nfet_01v8_lvt[vth] v(vcm) v(vc) v(vc1) v(vc2) v(vcarcm) v(vth) i(vdd) i(viref) i(vibo) i(viba) i(vibc) @m.xrpl.msky130_fd_pr__pfet_01v8[vdsat]
tran 2n 6u

* TAPS
meas tran vcm_v find v(vcm) at=5.9u
meas tran vc_v find v(vc) at=5.9u
meas tran vc1_v find v(vc1) at=5.9u
meas tran vc2_v find v(vc2) at=5.9u
meas tran vcarcm_v find v(vcarcm) at=5.9u
meas tran vth_v find v(vth) at=5.9u
let dvc_mv = 1000 * (vc2_v - vc1_v)
let vth_vcm_mv = 1000 * (vth_v - vcm_v)
print dvc_mv vth_vcm_mv
meas tran vt_rep find @m.xrrep.msky130_fd_pr__nfet_01v8_lvt[vth] at=5.9u
let vc1_ov_mv = 1000 * (vc1_v - vcm_v - vt_rep)
print vc1_ov_mv

* LADDER FEED MARGIN
meas tran vdd_v find v(vdd) at=5.9u
meas tran feed_vdsat find @m.xrpl.msky130_fd_pr__pfet_01v8[vdsat] at=5.9u
let feed_margin_mv = 1000 * (vdd_v - vc2_v - abs(feed_vdsat))
print feed_margin_mv

* TAP CEILING
let taps = vector(6)
let taps[0] = vcm_v
let taps[1] = vc_v
let taps[2] = vc1_v
let taps[3] = vc2_v
let taps[4] = vcarcm_v
let taps[5] = vth_v
let ceiling_mv = 1000 * (vdd_v - 0.2 - vecmax(taps))
print ceiling_mv

* CURRENTS
let isupply = -i(vdd) + i(viref)
meas tran iq avg isupply from=5u to=5.9u
meas tran ipd avg isupply from=0.5u to=1.9u
meas tran ibo avg i(vibo) from=5u to=5.9u
meas tran iba avg i(viba) from=5u to=5.9u
meas tran ibc avg i(vibc) from=5u to=5.9u
let iq_ua = 1e6 * iq
let ipd_na = 1e9 * ipd
let ib_otra_ua = 1e6 * ibo
let ib_adder_ua = 1e6 * iba
let ib_comp_ua = 1e6 * ibc
print iq_ua ipd_na ib_otra_ua ib_adder_ua ib_comp_ua

* WAKE-UP
* Each tap settles when its error last leaves the 1 % band after PD falls at 2 us.
let err_vcm = abs(v(vcm) / vcm_v - 1)
let err_vc = abs(v(vc) / vc_v - 1)
let err_vc1 = abs(v(vc1) / vc1_v - 1)
let err_vc2 = abs(v(vc2) / vc2_v - 1)
let err_vcarcm = abs(v(vcarcm) / vcarcm_v - 1)
let err_vth = abs(v(vth) / vth_v - 1)
meas tran t_vcm when err_vcm=0.01 cross=last
meas tran t_vc when err_vc=0.01 cross=last
meas tran t_vc1 when err_vc1=0.01 cross=last
meas tran t_vc2 when err_vc2=0.01 cross=last
meas tran t_vcarcm when err_vcarcm=0.01 cross=last
meas tran t_vth when err_vth=0.01 cross=last
let times = vector(6)
let times[0] = t_vcm
let times[1] = t_vc
let times[2] = t_vc1
let times[3] = t_vc2
let times[4] = t_vcarcm
let times[5] = t_vth
let settle_us = 1e6 * (vecmax(times) - 2.002u)
print settle_us

* VCARCM BUFFER STABILITY
* The buffer is a unity-gain follower, so its loop gain is H / (1 - H) from the replica output to VCARCM.
save v(vcarcm) v(xdut.vcarrep)
ac dec 40 1k 10g
let h = v(vcarcm) / v(xdut.vcarrep)
let loop = h / (1 - h)
let loop_mag = mag(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf when loop_mag=1 fall=1
meas ac loop_phase find loop_deg at=ugf
let pm_5p = 180 + loop_phase
let ugf_mhz = ugf / 1e6
print ugf_mhz pm_5p
set pm_loaded = "$&pm_5p"

* Repeat with no user capacitor, where the mirror pole comes closest.
alter ccar = 1e-15
ac dec 40 1k 10g
let h = v(vcarcm) / v(xdut.vcarrep)
let loop = h / (1 - h)
let loop_mag = mag(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf_bare when loop_mag=1 fall=1
meas ac phase_bare find loop_deg at=ugf_bare
let pm_bare = 180 + phase_bare
let pm_deg = $pm_loaded
if pm_bare < pm_deg
  let pm_deg = pm_bare
end
print pm_bare pm_deg

* VCM DRIVER STABILITY
* The follower's local loop is read the same way from its gate, with 5 pF and with no user capacitor.
alter ccar = 5e-12
alter @iprobe[acmag] = 0
alter @iprobev[acmag] = 1
save v(vcm) v(xdut.vg)
ac dec 40 1k 10g
let h = v(vcm) / v(xdut.vg)
let loop = h / (1 - h)
let loop_mag = mag(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf_vcm when loop_mag=1 fall=1
meas ac phase_vcm find loop_deg at=ugf_vcm
let vcm_pm_5p = 180 + phase_vcm
let vcm_ugf_mhz = ugf_vcm / 1e6
print vcm_ugf_mhz vcm_pm_5p
set vcm_pm_loaded = "$&vcm_pm_5p"

alter cvcm = 1e-15
ac dec 40 1k 10g
let h = v(vcm) / v(xdut.vg)
let loop = h / (1 - h)
let loop_mag = mag(loop)
let loop_deg = 180 / pi * cph(loop)
* With no user capacitor the gate-source capacitance carries VG to VCM, so the loop
* gain can stay above unity to 10 GHz with no crossover at all. The margin is then
* taken from the least distance of the loop gain to -1 over the sweep, which bounds
* the phase margin from below wherever a crossover exists, since |1 + T| there is
* 2 sin(PM / 2).
let distance = vecmin(mag(1 + loop)) / 2
if distance > 1
  let distance = 1
end
let vcm_pm_bare = 2 * atan(distance / sqrt(1 - distance * distance + 1e-12)) * 180 / pi
let vcm_pm_deg = $vcm_pm_loaded
if vcm_pm_bare < vcm_pm_deg
  let vcm_pm_deg = vcm_pm_bare
end
print vcm_pm_bare vcm_pm_deg
.endc
.end
