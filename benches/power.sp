Empiq power testbench: power-down, wake-up with DC inputs, active current with the carrier

.include netlist/demod.spice
.include netlist/wire_loads.spice
.include netlist/empiq.spice
.include build/rtl/wake_sequencer_routed.spice
.include build/rtl/standard_cells.spice
.include benches/reference.spice
* KLU, ngspice's other sparse solver: the same figures in less time (transient only)
.option klu

.param fcar=1e6 v1=0.1 v2=0.1
.param tpor=0.2u tpd=20u tsettled=34u tcarrier=36u

* SUPPLIES
vdd vdd 0 {vdd}
vrefsup refsup 0 {vdd}

* REFERENCE
xreference iref_out refsup bench_reference
viref iref_out iref 0

* CONTROL
* PD rises once at the start, as a power-on reset gives.
vpd pd_source 0 pwl(0 0 {tpor} 0 {tpor+2n} {vdd} {tpd} {vdd} {tpd+2n} 0)
rpd pd_source pd 100
vcpol cpol 0 0
vclk clk_source 0 pulse(0 {vdd} 250n 2n 2n 498n 1u)
rclk clk_source clk 100

* INPUTS
* DC at 100 mV for the wake-up, then the carrier, starting at its peak so that
* nothing steps.
bwave wave 0 v = (time < {tcarrier}) ? 1 : cos(2*pi*{fcar}*(time-{tcarrier}))
ev1p v1p_source vcm_sense wave 0 {v1}
ev1n v1n_source vcm_sense wave 0 {-v1}
evcm vcm_sense 0 vcm 0 1
rv1p v1p_source v1p 100
rv1n v1n_source v1n 100
ecarp carp_source vcarcm wave 0 {v2}
ecarn carn_source vcarcm wave 0 {-v2}
rcarp carp_source carp 1k
rcarn carn_source carn 1k

xdut v1p v1n carp carn cpol iref pd clk vcm vcarcm demod flag vdd 0 empiq

* LOADS
cvcm vcm 0 5p
cvcarcm vcarcm 0 5p
cdemod demod 0 1p
xflag_load flag 0 0 vdd vdd flag_load sky130_fd_sc_hd__buf_2

.control
save v(vcm) v(xdut.xdemod.xchannel.vo) i(vdd) i(viref)
tran 10n 50u 0 20n

* POWER-DOWN
meas tran ipd_vdd avg i(vdd) from=10u to=20u
meas tran ipd_ref avg i(viref) from=10u to=20u
let ipd_na = (abs(ipd_vdd) + abs(ipd_ref)) * 1e9
print ipd_na

* WAKE-UP
* Settling comes from the post script, which reads this table
let vo = v(xdut.xdemod.xchannel.vo) - v(vcm)
let vout = v(xdut.xdemod.xchannel.vo)
set wr_singlescale
set wr_vecnames
wrdata power.txt vo vout

* ACTIVE
meas tran iact_vdd avg i(vdd) from=40u to=50u
meas tran iact_ref avg i(viref) from=40u to=50u
let iact_ua = (abs(iact_vdd) + abs(iact_ref)) * 1e6
print iact_ua
.endc
.end
