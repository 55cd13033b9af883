Empiq wake-up with PD high from time zero and no edge, electrode off, sequencer as its gate-level view

.include netlist/demod.spice
.include netlist/wire_loads.spice
.include netlist/empiq.spice
.include netlist/wake_sequencer_cosim.spice
.include build/rtl/standard_cells.spice
.include benches/reference.spice
* The gate-level view's cell models clear at the level of PD. The RTL's clear acts only on an edge.
.model sequencer_view d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_sequencer_gates.vvp"]
* KLU, ngspice's other sparse solver: the same figures in less time (transient only)
.option klu

.param fcar=1e6 v1off=0.4 v2=0.1
.param tpd=10u tstop=135u

* SUPPLIES
vdd vdd 0 {vdd}
vrefsup refsup 0 {vdd}

* REFERENCE
xreference iref refsup bench_reference

* CONTROL
vpd pd_source 0 pwl(0 {vdd} {tpd} {vdd} {tpd+2n} 0)
rpd pd_source pd 100
* CLK, 1 MHz from 250 ns, as a behavioural square wave: it feeds only the sequencer view's input
* bridge, which reads it at every time point (20 ns apart at most), so its edges need no
* time-step breakpoints, which would cost a fifth of the run's time points.
bclk clk_source 0 v = {vdd} * (time > 250n) * ((time - 250n) - 1u * floor((time - 250n) / 1u) < 500n)
rclk clk_source clk 100
vcpol cpol 0 0

* ELECTRODE OFF, CARRIER
bshape shape 0 v = sin(2*pi*{fcar}*time)
bv1 v1 0 v = {v1off} * v(shape)
ev1p v1p_source vcm_sense v1 0 1
ev1n v1n_source vcm_sense v1 0 -1
evcm vcm_sense 0 vcm 0 1
rv1p v1p_source v1p 100
rv1n v1n_source v1n 100
ecarp carp_source vcarcm shape 0 {v2}
ecarn carn_source vcarcm shape 0 {-v2}
rcarp carp_source carp 1k
rcarn carn_source carn 1k

xdut v1p v1n carp carn cpol iref pd clk vcm vcarcm demod flag vdd 0 empiq

* LOADS
cvcm vcm 0 5p
cvcarcm vcarcm 0 5p
cdemod demod 0 1p
xflag_load flag 0 0 vdd vdd flag_load sky130_fd_sc_hd__buf_2

.control
save v(demod) v(vcm) v(flag) v(xdut.flag_digital) v(xdut.polarity_digital)
tran 20n 135u 0 20n

* Figures come from the post script, which reads this table
let demod = v(demod)
let vcm = v(vcm)
let flag = v(flag)
let bridge = v(xdut.flag_digital)
let polarity = v(xdut.polarity_digital)
set wr_singlescale
set wr_vecnames
wrdata pd_from_zero.txt demod vcm flag bridge polarity
.endc
.end
