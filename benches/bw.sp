Multiplier bandwidth at the carrier port, v1 = 100 mV DC

.include netlist/demod.spice
.include netlist/wire_loads.spice
.include build/rtl/standard_cells.spice
.include benches/reference.spice
.param v1=0.1

vdd vdd 0 {vdd}
vrefsup refsup 0 {vdd}
xreference iref refsup bench_reference
vpd pd 0 0
vcpol cpol 0 0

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

xdut v1p v1n carp carn cpol iref pd vcm vcarcm demod flag_raw vdd 0 demod
cvcm vcm 0 5p
cvcarcm vcarcm 0 5p
cdemod demod 0 1p

.control
save xdut.xchannel.vo
ac dec 40 10k 200meg
let gain = mag(v(xdut.xchannel.vo))
meas ac gain_lf find gain at=10k
let gain_rel = gain / gain_lf
meas ac f3db when gain_rel=0.70711 fall=1
let bw_mhz = f3db / 1e6
let gain_lf_db = 20 * log10(gain_lf)
print bw_mhz gain_lf_db
.endc
.end
