Multiplier bandwidth on the extracted macro, v1 = 100 mV DC, sequencer static

.include benches/reference.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param v1=0.1

vdd vdd 0 {vdd}
vrefsup refsup 0 {vdd}
xreference iref refsup bench_reference

* CONTROL
* The clock stands low and PD is released, so the sequencer holds its state. Its polarity
* output is started at 0, as PD leaves it, because a flip-flop has three operating points.
vpd pd 0 0
vclk clk 0 0
vcpol cpol 0 0
.nodeset v(xdut.polarity_digital)=0

* ELECTRODE, 100 MV DC
evcm vcm_sense 0 vcm 0 1
vv1p v1p_source vcm_sense {v1}
vv1n vcm_sense v1n_source {v1}
rv1p v1p_source v1p 100
rv1n v1n_source v1n 100

* CARRIER, AC DIFFERENTIAL
vcarrier carrier 0 dc 0 ac 1
ecarp carp_source vcarcm carrier 0 1
ecarn carn_source vcarcm carrier 0 -1
rcarp carp_source carp 1k
rcarn carn_source carn 1k

xdut v1p v1n carp carn cpol iref pd clk vcm vcarcm demod flag vdd 0 empiq
cvcm vcm 0 5p
cvcarcm vcarcm 0 5p
cdemod demod 0 1p
xflag_load flag 0 0 vdd vdd flag_load sky130_fd_sc_hd__buf_2

.control
save xdut.xdemod_xchannel_vo xdut.polarity_digital xdut.xdemod_xchannel_cpol_n

* SEQUENCER STATE
* The straight carrier path is on when the polarity output stands at 0 and CPOL_N at VDD.
op
let polarity_v = v(xdut.polarity_digital)
let cpol_n_v = v(xdut.xdemod_xchannel_cpol_n)
print polarity_v cpol_n_v

ac dec 40 10k 200meg
let gain = mag(v(xdut.xdemod_xchannel_vo))
meas ac gain_lf find gain at=10k
let gain_rel = gain / gain_lf
meas ac f3db when gain_rel=0.70711 fall=1
let bw_mhz = f3db / 1e6
let gain_lf_db = 20 * log10(gain_lf)
print bw_mhz gain_lf_db
.endc
.end
