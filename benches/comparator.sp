Comparator hysteresis on its real sources: bias cell VTH and current, OTRA driving the low-pass

.include netlist/demod.spice
.include netlist/wire_loads.spice
.include benches/reference.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param v2=0.1 v1low=0.05 v1high=0.35 tpd=2u tup=1600u tdown=3200u

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vrefsup refsup 0 {vdd}
xreference iref refsup bench_reference
vpd pd_source 0 pwl(0 {vdd} {tpd} {vdd} {tpd+2n} 0)
vcpol cpol 0 0
rpd pd_source pd 100

* ELECTRODE RAMP
* v1 rises slowly with a DC carrier, so DEMOD sweeps through VTH and back at
* about 0.4 mV/us, well below the slew that the low-pass allows.
vone v1 0 pwl(0 {v1low} 100u {v1low} {tup} {v1high} {tup+100u} {v1high} {tdown} {v1low})
evcm vcm_sense 0 vcm 0 1
ev1p v1p_source vcm_sense v1 0 1
ev1n v1n_source vcm_sense v1 0 -1
rv1p v1p_source v1p 100
rv1n v1n_source v1n 100

* CARRIER, V2 = 100 MV DC
ecarp carp_source vcarcm 0 0 1
vcarp carp_offset carp_source {v2}
ecarn carn_source vcarcm 0 0 1
vcarn carn_offset carn_source {-v2}
rcarp carp_offset carp 1k
rcarn carn_offset carn 1k

xdut v1p v1n carp carn cpol iref pd vcm vcarcm demod flag_raw vdd 0 demod
cvcm vcm 0 5p
cvcarcm vcarcm 0 5p
cdemod demod 0 1p

* LOAD
* The boundary buffer of the macro, as in empiq
xload flag_raw 0 0 vdd vdd flag sky130_fd_sc_hd__buf_2
cflag flag 0 10f

.save v(demod) v(xdut.vth) v(flag_raw)
.tran 0.5u 3300u 0 1u

* TRIP POINTS
* The post script reads the output where it crosses half supply, and DEMOD and
* VTH at that instant, from this table.
.control
run
let demod = v(demod)
let vth = v(xdut.vth)
let flag_raw = v(flag_raw)
set wr_singlescale
set wr_vecnames
wrdata comparator.txt demod vth flag_raw
.endc

.end
