Carrier polarity at 1 MHz: both polarities at v1 = 5 mV and 100 mV in phase, then v1 at zero

.include netlist/demod.spice
.include netlist/wire_loads.spice
.include build/rtl/standard_cells.spice
.include benches/reference.spice

.param fcar=1e6 v2=0.1 small=0.005 large=0.1
* DC errors that chopping keeps: an electrode offset and a carrier pair imbalance, single-sided
.param v1dc=0 v2dc=0
.param tseg=8u tavg=5u

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vrefsup refsup 0 {vdd}
xreference iref refsup bench_reference
vpd pd 0 0

* SEGMENTS
* 1: 5 mV, CPOL low   2: 5 mV, CPOL high   3: 100 mV, CPOL high   4: 100 mV, CPOL low   5: zero, CPOL low
* Every change falls on a zero crossing of the carrier, so v1 never steps and the swap moves no charge
* onto the followers' gates beyond the switch's own.
vcpol cpol_source 0 pwl(0 0 {tseg} 0 {tseg+2n} {vdd} {3*tseg} {vdd} {3*tseg+2n} 0)
rcpol cpol_source cpol 100
bamplitude amplitude 0 v = {small} + ({large}-{small}) * (time > {2*tseg}) * (time < {4*tseg}) - {small} * (time > {4*tseg})

* ELECTRODE AND CARRIER
bshape shape 0 v = sin(2*pi*{fcar}*time)
bv1 v1 0 v = {v1dc} + v(amplitude) * v(shape)
evcm vcm_sense 0 vcm 0 1
ev1p v1p_source vcm_sense v1 0 1
ev1n v1n_source vcm_sense v1 0 -1
rv1p v1p_source v1p 100
rv1n v1n_source v1n 100
bcarrier carrier 0 v = {v2dc} + {v2} * v(shape)
ecarp carp_source vcarcm carrier 0 1
ecarn carn_source vcarcm carrier 0 -1
rcarp carp_source carp 1k
rcarn carn_source carn 1k

xdut v1p v1n carp carn cpol iref pd vcm vcarcm demod flag_raw vdd 0 demod
cvcm vcm 0 5p
cvcarcm vcarcm 0 5p
cdemod demod 0 1p

.save v(xdut.xchannel.vo) v(vcm)
.tran 20n {5*tseg} 0 20n

* OUTPUTS
* DEMOD's DC value is VO's mean, because the low-pass is passive, so each polarity is read as
* VO - VCM averaged over the last whole carrier periods of its segment, once the loop has settled.
.meas tran small_normal avg par('v(xdut.xchannel.vo)-v(vcm)') from={tseg-tavg} to={tseg}
.meas tran small_inverted avg par('v(xdut.xchannel.vo)-v(vcm)') from={2*tseg-tavg} to={2*tseg}
.meas tran large_inverted avg par('v(xdut.xchannel.vo)-v(vcm)') from={3*tseg-tavg} to={3*tseg}
.meas tran large_normal avg par('v(xdut.xchannel.vo)-v(vcm)') from={4*tseg-tavg} to={4*tseg}
.meas tran zero_normal avg par('v(xdut.xchannel.vo)-v(vcm)') from={5*tseg-tavg} to={5*tseg}

.meas tran chopped_mv param='500*(small_normal-small_inverted)'
.meas tran chopped_full_mv param='500*(large_normal-large_inverted)'
.meas tran gain_match_pct param='100*abs(large_normal+large_inverted-2*zero_normal)/(large_normal-large_inverted)'

* Each polarity alone, for information
.meas tran normal_mv param='1000*small_normal'
.meas tran inverted_mv param='1000*small_inverted'
.meas tran zero_mv param='1000*zero_normal'
.end
