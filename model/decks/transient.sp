Demodulated output on transistors: in-phase sines, v1 = v2 = ${amplitude} V at ${frequency} Hz

.include ${header}
.include ${cells}
.include ${root}/netlist/demod.spice
.include ${root}/netlist/wire_loads.spice
.include ${root}/build/rtl/standard_cells.spice
.include ${root}/benches/reference.spice

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vrefsup refsup 0 {vdd}
xreference iref refsup bench_reference
vpd pd_source 0 pwl(0 0 0.2u 0 0.202u {vdd} 2u {vdd} 2.002u 0)
vcpol cpol 0 0
rpd pd_source pd 100

* ELECTRODE AND CARRIER
bshape shape 0 v = sin(2*pi*${frequency}*time)
evcm vcm_sense 0 vcm 0 1
ev1p v1p_source vcm_sense shape 0 ${amplitude}
ev1n v1n_source vcm_sense shape 0 -${amplitude}
rv1p v1p_source v1p 100
rv1n v1n_source v1n 100
ecarp carp_source vcarcm shape 0 ${amplitude}
ecarn carn_source vcarcm shape 0 -${amplitude}
rcarp carp_source carp 1k
rcarn carn_source carn 1k

xdut v1p v1n carp carn cpol iref pd vcm vcarcm demod flag_raw vdd 0 demod
cvcm vcm 0 5p
cvcarcm vcarcm 0 5p
cdemod demod 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(demod) v(vcm)
tran ${step} ${stop} 0 ${step}
let vo = v(demod) - v(vcm)
wrdata transient.txt vo
.endc
.end
