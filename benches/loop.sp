OTRA loop gain with Tian's probe at VO, v1 = v2 = 100 mV DC

* The analog path is built here block by block, as in the demod netlist, with
* the probe between the OTRA output and the net that feeds M5, M6 and the filter.
.include benches/reference.spice
.include build/rtl/standard_cells.spice
.param v1=0.1 v2=0.1

vdd vdd 0 {vdd}
vrefsup refsup 0 {vdd}
xreference iref refsup bench_reference
vpd pd 0 0
vcpol cpol 0 0

* INPUTS
evcm vcm_sense 0 vcm 0 1
vv1p v1p_source vcm_sense {v1}
vv1n vcm_sense v1n_source {v1}
rv1p v1p_source v1p 100
rv1n v1n_source v1n 100
ecar car_source 0 vcarcm 0 1
vcarp carp_source car_source {v2}
vcarn car_source carn_source {v2}
rcarp carp_source carp 1k
rcarn carn_source carn 1k

* ANALOG PATH
xbias iref pd vcm vc vc1 vc2 vcarcm vth ib_otra ib_adder ib_comp 0 0 0 vdd 0 bias
xpolarity_n cpol 0 0 vdd vdd cpol_n sky130_fd_sc_hd__inv_1
xpolarity_p cpol_n 0 0 vdd vdd cpol_p sky130_fd_sc_hd__inv_1
xswitch carp carn cpol_n cpol_p carp_sw carn_sw 0 carrier_switch
xadder carp_sw carn_sw gp gn ib_adder pd vdd 0 adder
xcore v1p v1n gp gn vc1 vc2 inp inn vo vcm vdd 0 core
xotra inp inn otra_out vcm ib_otra pd vdd 0 otra
xlpf vo demod 0 lpf
xcomp demod vth flag_raw ib_comp pd vdd 0 comparator
cw_carp_sw carp_sw 0 10f
cw_carn_sw carn_sw 0 10f
cw_gp gp 0 15f
cw_gn gn 0 15f
cw_inp inp 0 10f
cw_inn inn 0 10f
cw_vo vo 0 20f
cw_vc1 vc1 0 20f
cw_vc2 vc2 0 20f
cw_vcm vcm 0 40f
cw_vth vth 0 30f
cw_demod demod 0 20f
cvcm vcm 0 5p
cvcarcm vcarcm 0 5p
cdemod demod 0 1p

* TIAN PROBE
vinj vo otra_out dc 0 ac 1
iinj 0 otra_out dc 0 ac 0

.control
save vo otra_out i(vinj)
ac dec 40 10k 1g
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10k 1g

* LOOP GAIN
* Tv = -v(otra_out)/v(vo) with the voltage injection, Ti = -(1 + i)/i with the current one
setplot ac2
let tv = -ac1.v(otra_out) / ac1.v(vo)
let ti = -(1 + i(vinj)) / i(vinj)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = cph(loop) * 180 / pi
meas ac f_unity when loop_mag=1 fall=1
meas ac phase_unity find loop_phase at=f_unity
meas ac loop_dc find loop_mag at=10k
let pm_deg = 180 + phase_unity
let ugf_mhz = f_unity / 1e6
let loop_dc_db = 20 * log10(loop_dc)
print pm_deg ugf_mhz loop_dc_db
.endc
.end
