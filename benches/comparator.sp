* comparator hysteresis, lpf source and standard-cell load

.param vth=0.754
.param vlow='vth-0.06' vhigh='vth+0.06'

* SUPPLIES
vdd vdd 0 {vdd}
vsense vdd vddcomp 0
vpd pd 0 pwl(0 {vdd} 20u {vdd} 20.001u 0)
ibias ibias 0 pwl(0 0 20u 0 20.001u 10u)

* SOURCES
* VO ramps at 0.1 mV/us and INP lags it by up to 4 mV, so the trips are read at INP itself.
vo vo_ideal 0 pwl(0 {vlow} 100u {vlow} 1300u {vhigh} 1400u {vhigh} 2600u {vlow})
rvo vo_ideal vo 1k
xfilter vo inp 0 lpf
cdemod inp 0 1p
vvth vth_ideal 0 {vth}
rvth vth_ideal inn 40k

* DEVICE UNDER TEST
xdut inp inn out ibias pd vddcomp 0 comparator

* LOAD
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
xload out 0 0 vdd vdd flag sky130_fd_sc_hd__buf_1
cflag flag 0 5f

.tran 0.5u 2700u 0 1u

* TRIP POINTS
* The output is read where it crosses half supply and the inputs are taken at that instant.
.meas tran inp_up find v(inp) when v(out)='vdd/2' rise=1 from=100u
.meas tran inn_up find v(inn) when v(out)='vdd/2' rise=1 from=100u
.meas tran inp_dn find v(inp) when v(out)='vdd/2' fall=1 from=100u
.meas tran inn_dn find v(inn) when v(out)='vdd/2' fall=1 from=100u
.meas tran hyst_mv param='1000*(inp_up-inp_dn)'
.meas tran trip_up_mv param='1000*(inp_up-inn_up)'
.meas tran trip_dn_mv param='1000*(inp_dn-inn_dn)'

* SUPPLY CURRENT
* OUT high is the heavier state, because the second stage then carries the tail current.
.meas tran iq_high avg i(vsense) from=1320u to=1390u
.meas tran iq_low avg i(vsense) from=60u to=95u
.meas tran iq_ua param='1e6*max(iq_high,iq_low)'
.meas tran ipd avg i(vsense) from=10u to=19u
.meas tran ipd_na param='1e9*ipd'
.meas tran out_pd_max max v(out) from=1u to=19u
.meas tran out_pd_mv param='1000*out_pd_max'

.end
