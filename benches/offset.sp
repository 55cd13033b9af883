Multiplier output offset at v1 = v2 = 0, one mismatch sample a run

.include netlist/demod.spice
.include netlist/wire_loads.spice
.include build/rtl/standard_cells.spice
.include benches/reference.spice

vdd vdd 0 {vdd}
vrefsup refsup 0 {vdd}
xreference iref refsup bench_reference
vpd pd 0 0
vcpol cpol 0 0

* INPUTS AT THEIR COMMON MODES
evcm vcm_sense 0 vcm 0 1
rv1p vcm_sense v1p 100
rv1n vcm_sense v1n 100
ecar car_source 0 vcarcm 0 1
rcarp car_source carp 1k
rcarn car_source carn 1k

xdut v1p v1n carp carn cpol iref pd vcm vcarcm demod flag_raw vdd 0 demod
cvcm vcm 0 5p
cvcarcm vcarcm 0 5p
cdemod demod 0 1p

.control
op
let vos_mv = (v(xdut.xchannel.vo) - v(vcm)) * 1000
print vos_mv
.endc
.end
