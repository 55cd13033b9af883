Empiq system testbench: 1 MHz carrier, electrode on, off and back on, then a wake-up with the electrode off

.include netlist/demod.spice
.include netlist/wire_loads.spice
.include netlist/empiq.spice
.include netlist/wake_sequencer_cosim.spice
.include build/rtl/standard_cells.spice
.include benches/reference.spice
.model sequencer_view d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_sequencer.vvp"]
* KLU, ngspice's other sparse solver: the same figures in less time (transient only)
.option klu

.param fcar=1e6 v1on=0.1 v1off=0.4 v2=0.1 square=0
.param tpor=0.2u tpd=2u toff=302u ton=452u tsleep=650u twake=660u

* SUPPLIES
vdd vdd 0 {vdd}
vrefsup refsup 0 {vdd}

* REFERENCE
xreference iref refsup bench_reference

* CONTROL
* PD rises once at the start, as a power-on reset gives, because the RTL's
* registers start unknown and its clear acts on the PD edge.
vpd pd_source 0 pwl(0 0 {tpor} 0 {tpor+2n} {vdd} {tpd} {vdd} {tpd+2n} 0
+ {tsleep} 0 {tsleep+2n} {vdd} {twake} {vdd} {twake+2n} 0)
rpd pd_source pd 100
vcpol cpol 0 0
* CLK, 1 MHz from 250 ns, as a behavioural square wave: it feeds only the sequencer view's input
* bridge, which reads it at every time point (20 ns apart at most), so its edges need no
* time-step breakpoints, which would cost a fifth of the run's time points.
bclk clk_source 0 v = {vdd} * (time > 250n) * ((time - 250n) - 1u * floor((time - 250n) / 1u) < 500n)
rclk clk_source clk 100

* WAVEFORM
* A sine, or with square=1 a square wave with edges of about 2 % of the period
bshape shape 0 v = (1-{square}) * sin(2*pi*{fcar}*time) + {square} * min(1, max(-1, sin(2*pi*{fcar}*time)/0.06))

* ELECTRODE
* The electrode amplifier is referred to VCM without loading it, and steps to
* 400 mV and back at carrier zero crossings. It is off again through the
* second power-down and the wake-up after it.
bv1 v1 0 v = ({v1on} + ({v1off}-{v1on}) * ((time > {toff}) * (time < {ton}) + (time > {tsleep}))) * v(shape)
ev1p v1p_source vcm_sense v1 0 1
ev1n v1n_source vcm_sense v1 0 -1
evcm vcm_sense 0 vcm 0 1
rv1p v1p_source v1p 100
rv1n v1n_source v1n 100

* CARRIER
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
save v(demod) v(vcm) v(flag) v(xdut.flag_digital) v(pd) v(xdut.xdemod.xchannel.vo)
tran 20n 780u 0 20n

* Figures come from the post script, which reads this table
let demod = v(demod)
let vcm = v(vcm)
let flag = v(flag)
let bridge = v(xdut.flag_digital)
let pd = v(pd)
let vo = v(xdut.xdemod.xchannel.vo)
set wr_singlescale
set wr_vecnames
wrdata system.txt demod vcm flag bridge pd vo

meas tran demod_off_max max v(demod) from=400u to=452u
meas tran vcm_off avg v(vcm) from=400u to=452u
let demod_off_mv = (demod_off_max - vcm_off) * 1000
print demod_off_mv
.endc
.end
