* lpf step response with the comparator as load

vdd vdd 0 {vdd}
vpd pd 0 0
ibias ibias 0 10u

vo vo_ideal 0 pwl(0 {v_start} 10u {v_start} 10.01u {v_start+v_step})
rvo vo_ideal vo 1k
xdut vo demod 0 lpf
vvth vth_ideal 0 0.63
rvth vth_ideal vth 40k
xload demod vth flag ibias pd vdd 0 comparator

.tran 0.2u 400u 0 0.5u

.param v_start=0.45 v_step=0.2
.meas tran t_tau when v(demod)='v_start+0.632*v_step' rise=1 from=10u
.meas tran tau_us param='1e6*(t_tau-10.01u)'

.end
