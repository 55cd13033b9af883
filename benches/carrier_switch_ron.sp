carrier_switch alone: on-resistance of the four paths, gates from kit inverters

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY AND POLARITY
* CPOL low gives the normal polarity (CPOL_N high).
vdd vdd 0 {vdd}
vselect select 0 0
bcpol cpol 0 v = v(vdd) * v(select)
xinv_n cpol 0 0 vdd vdd cpol_n sky130_fd_sc_hd__inv_1
xinv_p cpol_n 0 0 vdd vdd cpol_p sky130_fd_sc_hd__inv_1

* CARRIER PINS
* 0.62 V is the top of the carrier range, where the switch is weakest.
vcarp carp 0 0.62
vcarn carn 0 0.52

xdut carp carn cpol_n cpol_p carp_sw carn_sw 0 carrier_switch

* TEST CURRENT
* itest pushes its current into CARP_SW through vsense, and fcopy the same current into CARN_SW.
itest 0 sense DC 0
vsense sense carp_sw 0
fcopy 0 carn_sw vsense 1

.control
save v(carp_sw) v(carn_sw)

* NORMAL POLARITY
dc itest -10u 10u 20u
let ron_msp_hi_ohm = abs(v(carp_sw)[1] - v(carp_sw)[0]) / 20u
let ron_msn_lo_ohm = abs(v(carn_sw)[1] - v(carn_sw)[0]) / 20u
set first = $curplot
alter vcarp dc = 0.52
alter vcarn dc = 0.62
dc itest -10u 10u 20u
let ron_msp_lo_ohm = abs(v(carp_sw)[1] - v(carp_sw)[0]) / 20u
let ron_msn_hi_ohm = abs(v(carn_sw)[1] - v(carn_sw)[0]) / 20u
set second = $curplot

* INVERTED POLARITY
alter vselect dc = 1
dc itest -10u 10u 20u
let ron_mxn_hi_ohm = abs(v(carp_sw)[1] - v(carp_sw)[0]) / 20u
let ron_mxp_lo_ohm = abs(v(carn_sw)[1] - v(carn_sw)[0]) / 20u
set third = $curplot
alter vcarp dc = 0.62
alter vcarn dc = 0.52
dc itest -10u 10u 20u
let ron_mxn_lo_ohm = abs(v(carp_sw)[1] - v(carp_sw)[0]) / 20u
let ron_mxp_hi_ohm = abs(v(carn_sw)[1] - v(carn_sw)[0]) / 20u

* WORST PATH
* Each sweep leaves its figures in its own plot, so the first three are read back by name.
let ron_msp_hi_ohm = {$first}.ron_msp_hi_ohm
let ron_msn_lo_ohm = {$first}.ron_msn_lo_ohm
let ron_msp_lo_ohm = {$second}.ron_msp_lo_ohm
let ron_msn_hi_ohm = {$second}.ron_msn_hi_ohm
let ron_mxn_hi_ohm = {$third}.ron_mxn_hi_ohm
let ron_mxp_lo_ohm = {$third}.ron_mxp_lo_ohm
let paths = vector(8)
let paths[0] = ron_msp_hi_ohm
let paths[1] = ron_msn_hi_ohm
let paths[2] = ron_mxp_hi_ohm
let paths[3] = ron_mxn_hi_ohm
let paths[4] = ron_msp_lo_ohm
let paths[5] = ron_msn_lo_ohm
let paths[6] = ron_mxp_lo_ohm
let paths[7] = ron_mxn_lo_ohm
let ron_ohm = vecmax(paths)
print ron_msp_hi_ohm ron_msn_hi_ohm ron_mxp_hi_ohm ron_mxn_hi_ohm
print ron_msp_lo_ohm ron_msn_lo_ohm ron_mxp_lo_ohm ron_mxn_lo_ohm
print ron_ohm
.endc
.end
