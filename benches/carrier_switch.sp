carrier_switch testbench: on-resistance of the four paths at both carrier levels, pole into the adder's gates

.include benches/reference.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
vdd vdd 0 {vdd}
vrefsup refsup 0 {vdd}
vibs vibs 0 {vdd}
vpd pd 0 0

* BIAS
xreference iref refsup bench_reference
xbias iref pd vcm vc vc1 vc2 vcarcm vth ibo iba ibc 0 0 0 vdd 0 bias
cvcm vcm 0 5p
cvcarcm vcarcm 0 5p
xotra_load ibo ibo vibs vibs sky130_fd_pr__pfet_01v8 W=16 L=1 nf=1 mult=1
xcomp_load ibc ibc vibs vibs sky130_fd_pr__pfet_01v8 W=16 L=1 nf=1 mult=1

* POLARITY
* CPOL low gives the normal polarity. vselect = 1 inverts it.
vselect select 0 0
bcpol cpol 0 v = v(vdd) * v(select)
xinv_n cpol 0 0 vdd vdd cpol_n sky130_fd_sc_hd__inv_1
xinv_p cpol_n 0 0 vdd vdd cpol_p sky130_fd_sc_hd__inv_1

* CARRIER
* CARP sits at VCARCM + level and CARN at VCARCM - level, each behind 1 kohm.
vlevel level 0 DC 0.1 AC 1
bcarp carp_source 0 v = v(vcarcm) + v(level)
bcarn carn_source 0 v = v(vcarcm) - v(level)
rcarp carp_source carp 1k
rcarn carn_source carn 1k

xdut carp carn cpol_n cpol_p carp_sw carn_sw 0 carrier_switch

* Test current out of CARN_SW and into CARP_SW, so it crosses both closed switches.
itest carn_sw carp_sw DC 0

* ADDER AND ITS LOAD
xadder carp_sw carn_sw gp gn iba pd vdd 0 adder
xm1 vcm gp vcm vcm sky130_fd_pr__nfet_01v8_lvt W=4 L=6 nf=1 mult=1
xm4 vcm gp vcm vcm sky130_fd_pr__nfet_01v8_lvt W=4 L=6 nf=1 mult=1
xm2 vcm gn vcm vcm sky130_fd_pr__nfet_01v8_lvt W=4 L=6 nf=1 mult=1
xm3 vcm gn vcm vcm sky130_fd_pr__nfet_01v8_lvt W=4 L=6 nf=1 mult=1
cw_gp gp 0 15f
cw_gn gn 0 15f

.control
save v(carp) v(carn) v(carp_sw) v(carn_sw) v(vcarcm) v(cpol_n) v(cpol_p)

* The sources are shorted for the resistance runs, so the pins sit exactly at their levels.
alter rcarp = 1m
alter rcarn = 1m

* NORMAL POLARITY
* Points in order: (-I, level -), (+I, level -), (-I, level +), (+I, level +)
dc itest -10u 10u 20u vlevel -0.1 0.1 0.2
let vcarcm_v = v(vcarcm)[0]
let cpol_n_v = v(cpol_n)[0]
let cpol_p_v = v(cpol_p)[0]
let drop_p = v(carp_sw) - v(carp)
let drop_n = v(carn) - v(carn_sw)
let ron_carp_carp_sw_hi_ohm = (drop_p[3] - drop_p[2]) / 20u
let ron_carp_carp_sw_lo_ohm = (drop_p[1] - drop_p[0]) / 20u
let ron_carn_carn_sw_hi_ohm = (drop_n[1] - drop_n[0]) / 20u
let ron_carn_carn_sw_lo_ohm = (drop_n[3] - drop_n[2]) / 20u
print vcarcm_v cpol_n_v cpol_p_v
print ron_carp_carp_sw_hi_ohm ron_carp_carp_sw_lo_ohm ron_carn_carn_sw_hi_ohm ron_carn_carn_sw_lo_ohm
set normal = $curplot

* INVERTED POLARITY
alter vselect dc = 1
dc itest -10u 10u 20u vlevel -0.1 0.1 0.2
let drop_p = v(carp) - v(carn_sw)
let drop_n = v(carp_sw) - v(carn)
let ron_carp_carn_sw_hi_ohm = (drop_p[3] - drop_p[2]) / 20u
let ron_carp_carn_sw_lo_ohm = (drop_p[1] - drop_p[0]) / 20u
let ron_carn_carp_sw_hi_ohm = (drop_n[1] - drop_n[0]) / 20u
let ron_carn_carp_sw_lo_ohm = (drop_n[3] - drop_n[2]) / 20u
print ron_carp_carn_sw_hi_ohm ron_carp_carn_sw_lo_ohm ron_carn_carp_sw_hi_ohm ron_carn_carp_sw_lo_ohm

* WORST PATH AND MISMATCH
* The straight paths are read back from the normal run's plot. Each is set against each
* crossed path at the same level, hi in 0 and 1, lo in 2 and 3.
let straight = vector(4)
let straight[0] = {$normal}.ron_carp_carp_sw_hi_ohm
let straight[1] = {$normal}.ron_carn_carn_sw_hi_ohm
let straight[2] = {$normal}.ron_carp_carp_sw_lo_ohm
let straight[3] = {$normal}.ron_carn_carn_sw_lo_ohm
let crossed = vector(4)
let crossed[0] = ron_carp_carn_sw_hi_ohm
let crossed[1] = ron_carn_carp_sw_hi_ohm
let crossed[2] = ron_carp_carn_sw_lo_ohm
let crossed[3] = ron_carn_carp_sw_lo_ohm
let ron_ohm = vecmax(straight)
if vecmax(crossed) > ron_ohm
  let ron_ohm = vecmax(crossed)
end
let ron_mismatch_pct = 0
let row = 0
while row < 4
  let first = 2 * floor(row / 2)
  let column = first
  while column < first + 2
    let difference = 200 * abs(straight[row] - crossed[column]) / (straight[row] + crossed[column])
    if difference > ron_mismatch_pct
      let ron_mismatch_pct = difference
    end
    let column = column + 1
  end
  let row = row + 1
end
print ron_ohm ron_mismatch_pct

* POLE INTO THE ADDER'S GATES
* Normal polarity at the high level, where the switch is weakest, with the 1 kohm sources back in.
alter vselect dc = 0
alter rcarp = 1k
alter rcarn = 1k
ac dec 40 1meg 100g
let gain_p = mag(v(carp_sw))
let gain_n = mag(v(carn_sw))
meas ac pole_p when gain_p=0.7071 fall=1
meas ac pole_n when gain_n=0.7071 fall=1
let pole_mhz = pole_p / 1e6
if pole_n < pole_p
  let pole_mhz = pole_n / 1e6
end
print pole_mhz
.endc
.end
