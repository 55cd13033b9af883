Empiq FLAG through carrier polarity changes: 1 MHz carrier, electrode on in both polarities, then off while inverted

.include netlist/demod.spice
.include netlist/wire_loads.spice
.include netlist/empiq.spice
.include netlist/wake_sequencer_cosim.spice
.include build/rtl/standard_cells.spice
.include benches/reference.spice
.model sequencer_view d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_sequencer.vvp"]
* KLU, ngspice's other sparse solver: the same figures in less time (transient only)
.option klu

.param fcar=1e6 v1on=0.1 v1off=0.4 v2=0.1
.param tpor=0.2u tpd=2u
.param tinvert=40u tnormal=100u tpulse=240.1u tinvert_off=250u toff=260u tnormal_off=360u
.param tinvert_again=520u tnormal_again=590u tstop=740u

* SUPPLIES
vdd vdd 0 {vdd}
vrefsup refsup 0 {vdd}

* REFERENCE
xreference iref refsup bench_reference

* CONTROL
* PD rises once at the start, as a power-on reset gives, because the RTL's clear acts on the PD edge.
vpd pd_source 0 pwl(0 0 {tpor} 0 {tpor+2n} {vdd} {tpd} {vdd} {tpd+2n} 0)
rpd pd_source pd 100
* CLK, 1 MHz from 250 ns, as a behavioural square wave: it feeds only the sequencer view's input
* bridge, which reads it at every time point (20 ns apart at most), so its edges need no
* time-step breakpoints, which would cost a fifth of the run's time points.
bclk clk_source 0 v = {vdd} * (time > 250n) * ((time - 250n) - 1u * floor((time - 250n) / 1u) < 500n)
rclk clk_source clk 100

* POLARITY
* Inverted with the electrode on, a 300 ns pulse across a rising clock edge, inverted while the
* electrode comes off, and inverted again with the electrode off.
vcpol cpol_source 0 pwl(0 0 {tinvert} 0 {tinvert+2n} {vdd} {tnormal} {vdd} {tnormal+2n} 0
+ {tpulse} 0 {tpulse+2n} {vdd} {tpulse+300n} {vdd} {tpulse+302n} 0
+ {tinvert_off} 0 {tinvert_off+2n} {vdd} {tnormal_off} {vdd} {tnormal_off+2n} 0
+ {tinvert_again} 0 {tinvert_again+2n} {vdd} {tnormal_again} {vdd} {tnormal_again+2n} 0)
rcpol cpol_source cpol 100

* ELECTRODE AND CARRIER
* The electrode steps to 400 mV at a carrier zero crossing and stays off.
bshape shape 0 v = sin(2*pi*{fcar}*time)
bv1 v1 0 v = ({v1on} + ({v1off}-{v1on}) * (time > {toff})) * v(shape)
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
save v(demod) v(vcm) v(flag) v(xdut.flag_digital) v(xdut.polarity_digital) v(cpol)
tran 20n 740u 0 20n

* Figures come from the post script, which reads this table
let demod = v(demod)
let vcm = v(vcm)
let flag = v(flag)
let bridge = v(xdut.flag_digital)
let polarity = v(xdut.polarity_digital)
set wr_singlescale
set wr_vecnames
wrdata polarity_flag.txt demod vcm flag bridge polarity
.endc
.end
