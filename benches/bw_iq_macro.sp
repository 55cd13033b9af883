Multiplier bandwidth of both channels on the extracted I/Q pair, v1 = 100 mV DC

.include benches/reference.spice
.param v1=0.1

vdd vdd 0 {vdd}
vrefsup refsup 0 {vdd}
xreference iref refsup bench_reference
vpd pd 0 0
vcpol_i cpol_i 0 0
vcpol_q cpol_q 0 0

* ELECTRODE, 100 MV DC
evcm vcm_sense 0 vcm 0 1
vv1p v1p_source vcm_sense {v1}
vv1n vcm_sense v1n_source {v1}
rv1p v1p_source v1p 100
rv1n v1n_source v1n 100

* CARRIERS, AC DIFFERENTIAL
* Each channel multiplies only its own carrier, so one AC run drives both.
vcarrier carrier 0 dc 0 ac 1
ecarp_i carp_i_source vcarcm carrier 0 1
ecarn_i carn_i_source vcarcm carrier 0 -1
ecarp_q carp_q_source vcarcm carrier 0 1
ecarn_q carn_q_source vcarcm carrier 0 -1
rcarp_i carp_i_source carp_i 1k
rcarn_i carn_i_source carn_i 1k
rcarp_q carp_q_source carp_q 1k
rcarn_q carn_q_source carn_q 1k

xdut v1p v1n carp_i carn_i cpol_i carp_q carn_q cpol_q iref pd vcm vcarcm demod_i demod_q
+ flag_raw_i flag_raw_q vdd 0 demod_iq
cvcm vcm 0 5p
cvcarcm vcarcm 0 5p
cdemod_i demod_i 0 1p
cdemod_q demod_q 0 1p

.control
save xdut.xi_vo xdut.xq_vo
ac dec 40 10k 200meg
let gain_i = mag(v(xdut.xi_vo))
let gain_q = mag(v(xdut.xq_vo))
meas ac gain_i_lf find gain_i at=10k
meas ac gain_q_lf find gain_q at=10k
let rel_i = gain_i / gain_i_lf
let rel_q = gain_q / gain_q_lf
meas ac f3db_i when rel_i=0.70711 fall=1
meas ac f3db_q when rel_q=0.70711 fall=1
let bw_i_mhz = f3db_i / 1e6
let bw_q_mhz = f3db_q / 1e6
print bw_i_mhz bw_q_mhz
.endc
.end
