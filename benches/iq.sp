I/Q pair at 1 MHz: v1 at zero, then in phase with the I carrier, then in phase with the Q carrier, 10 us each

.include netlist/demod.spice
.include netlist/wire_loads.spice
.include netlist/empiq_iq.spice
.include benches/reference.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
* KLU, ngspice's other sparse solver: the same figures in less time (transient only)
.option klu

.param fcar=1e6 v1=0.1 v2=0.1
.param tpor=0.2u tpd=2u tin=12u tquad=22.375u tstop=32.375u

* SUPPLIES
vdd vdd 0 {vdd}
vrefsup refsup 0 {vdd}

* REFERENCE
xreference iref_out refsup bench_reference
viref iref_out iref 0

* CONTROL
vpd pd_source 0 pwl(0 0 {tpor} 0 {tpor+2n} {vdd} {tpd} {vdd} {tpd+2n} 0)
rpd pd_source pd 100
vcpol_i cpol_i 0 0
vcpol_q cpol_q 0 0

* CARRIERS
* The Q carrier lags the I carrier by 90 degrees.
bphase_i phase_i 0 v = sin(2*pi*{fcar}*time)
bphase_q phase_q 0 v = sin(2*pi*{fcar}*time - pi/2)
ecarp_i carp_i_source vcarcm phase_i 0 {v2}
ecarn_i carn_i_source vcarcm phase_i 0 {-v2}
rcarp_i carp_i_source carp_i 1k
rcarn_i carn_i_source carn_i 1k
ecarp_q carp_q_source vcarcm phase_q 0 {v2}
ecarn_q carn_q_source vcarcm phase_q 0 {-v2}
rcarp_q carp_q_source carp_q 1k
rcarn_q carn_q_source carn_q 1k

* ELECTRODE
* Zero until tin, in phase with I until tquad, then in phase with Q. Both
* switches fall where the waves being joined are equal, so v1 never steps.
bv1 v1 0 v = {v1} * ((time > {tin}) * (time < {tquad}) * v(phase_i) + (time > {tquad}) * v(phase_q))
ev1p v1p_source vcm_sense v1 0 1
ev1n v1n_source vcm_sense v1 0 -1
evcm vcm_sense 0 vcm 0 1
rv1p v1p_source v1p 100
rv1n v1n_source v1n 100

xdut v1p v1n carp_i carn_i cpol_i carp_q carn_q cpol_q iref pd vcm vcarcm demod_i demod_q flag_raw_i flag_raw_q vdd 0 demod_iq

* LOADS
cvcm vcm 0 5p
cvcarcm vcarcm 0 5p
cdemod_i demod_i 0 1p
cdemod_q demod_q 0 1p
xflag_i_load flag_raw_i 0 0 vdd vdd flag_i sky130_fd_sc_hd__buf_2
xflag_q_load flag_raw_q 0 0 vdd vdd flag_q sky130_fd_sc_hd__buf_2

.save v(xdut.xi.vo) v(xdut.xq.vo) v(vcm) i(vdd) i(viref)
* A 2 ns step, because the mean of VO with its 2 MHz ripple is read from the simulator's points:
* at 20 ns the Q channel's crosstalk read 0.25 mV high.
.tran 2n {tstop} 0 2n

* OUTPUTS
* DEMOD's DC value is VO's mean, because the low-pass is passive, so each output is read as VO - VCM
* averaged over the last five carrier periods of its segment, once the loop has settled.
.meas tran i_zero avg par('v(xdut.xi.vo)-v(vcm)') from={tin-5u} to={tin}
.meas tran q_zero avg par('v(xdut.xq.vo)-v(vcm)') from={tin-5u} to={tin}
.meas tran i_on_i avg par('v(xdut.xi.vo)-v(vcm)') from={tquad-5u} to={tquad}
.meas tran q_on_i avg par('v(xdut.xq.vo)-v(vcm)') from={tquad-5u} to={tquad}
.meas tran i_on_q avg par('v(xdut.xi.vo)-v(vcm)') from={tstop-5u} to={tstop}
.meas tran q_on_q avg par('v(xdut.xq.vo)-v(vcm)') from={tstop-5u} to={tstop}
.meas tran i_in_phase_mv param='1000*i_on_i'
.meas tran q_in_phase_mv param='1000*q_on_q'
.meas tran i_crosstalk_mv param='1000*abs(i_on_q-i_zero)'
.meas tran q_crosstalk_mv param='1000*abs(q_on_i-q_zero)'

* In-phase outputs less each channel's own zero-input level, for information
.meas tran i_gain_mv param='1000*(i_on_i-i_zero)'
.meas tran q_gain_mv param='1000*(q_on_q-q_zero)'

* VCM RIPPLE WITH BOTH CHANNELS RUNNING
.meas tran vcm_peak_to_peak pp v(vcm) from={tquad-5u} to={tquad}
.meas tran vcm_ripple_mv param='1000*vcm_peak_to_peak'

* ACTIVE CURRENT OF THE PAIR
.meas tran iact_vdd avg i(vdd) from={tquad-5u} to={tquad}
.meas tran iact_ref avg i(viref) from={tquad-5u} to={tquad}
.meas tran iact_ua param='1e6*(abs(iact_vdd)+abs(iact_ref))'

.end
