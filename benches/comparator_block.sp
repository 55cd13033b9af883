Comparator alone: hysteresis with INP ramped slowly through INN

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vth=0.75 span=0.05 tramp=250u

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vpd pd 0 0
iib ibias 0 10u
emid mid 0 vdd 0 0.5

* INPUTS
* INP sweeps 50 mV either side of INN at 0.4 mV/us, up and then down, through 10 kohm.
vinp inp_source 0 pwl(0 {vth-span} 20u {vth-span} {20u+tramp} {vth+span} {40u+tramp} {vth+span} {40u+2*tramp} {vth-span})
rinp inp_source inp 10k
vinn inn 0 {vth}

xdut inp inn out ibias pd vdd 0 comparator

* LOAD
xload out 0 0 vdd vdd buffered sky130_fd_sc_hd__buf_2

.tran 0.2u 560u

* TRIP POINTS
.meas tran trip_up find v(inp) when v(out)=v(mid) rise=1 td=10u
.meas tran trip_dn find v(inp) when v(out)=v(mid) fall=1 td=10u
.meas tran hyst_mv param='(trip_up-trip_dn)*1e3'
.meas tran trip_up_mv param='(trip_up-vth)*1e3'
.meas tran trip_dn_mv param='(trip_dn-vth)*1e3'

.end
