Multiplier gain at v2 = 100 mV from vo at v1 = +100 mV and -100 mV, offset removed

.include netlist/demod.spice
.include netlist/wire_loads.spice
.include build/rtl/standard_cells.spice
.param v2=0.1

* SUPPLIES AND REFERENCE
* IREF is a plain 10 uA source here. The bench reference's own mirror spreads by
* about 2 % over mismatch samples, which is the chip reference's tolerance and not
* the macro's, so it is kept out of this figure.
vdd vdd 0 {vdd}
iref 0 iref 10u
vpd pd 0 0
vcpol cpol 0 0

* ELECTRODE
vone v1 0 0
evcm vcm_sense 0 vcm 0 1
ev1p v1p_source vcm_sense v1 0 1
ev1n v1n_source vcm_sense v1 0 -1
rv1p v1p_source v1p 100
rv1n v1n_source v1n 100

* CARRIER, V2 = 100 MV DC
ecarp carp_source vcarcm 0 0 1
vcarp carp_offset carp_source {v2}
vcarn carn_offset carn_source {-v2}
ecarn carn_source vcarcm 0 0 1
rcarp carp_offset carp 1k
rcarn carn_offset carn 1k

xdut v1p v1n carp carn cpol iref pd vcm vcarcm demod flag_raw vdd 0 demod
cvcm vcm 0 5p
cvcarcm vcarcm 0 5p
cdemod demod 0 1p

.control
save v(xdut.xchannel.vo) v(vcm) v(xdut.vc1) v(xdut.vc2) v(xdut.xchannel.gp) v(xdut.xchannel.gn) v(xdut.vc)
dc vone -0.1 0.1 0.2
let vo = v(xdut.xchannel.vo) - v(vcm)
let gain_mv = 1000 * (vo[1] - vo[0]) / 2
let offset_mv = 1000 * (vo[1] + vo[0]) / 2
print gain_mv offset_mv
let dvc_mv = 1000 * (v(xdut.vc2)[0] - v(xdut.vc1)[0])
let gpgn_mv = 1000 * (v(xdut.xchannel.gp)[0] - v(xdut.xchannel.gn)[0])
print dvc_mv gpgn_mv
.endc
.end
