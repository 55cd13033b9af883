lpf alone: -3 dB corner and step time constant, driven through 1 kohm with 1 pF on OUT

* SOURCE AND LOAD
* 1 kohm stands for the OTRA's output resistance, 1 pF for what DEMOD carries outside the macro.
vsrc src 0 DC 0.45 AC 1 PWL(0 0.45 10u 0.45 10.01u 0.65)
rsrc src in 1k
xdut in out 0 lpf
cload out 0 1p

.control
save v(out)

* CORNER
ac dec 50 100 1meg
let gain = mag(v(out))
meas ac f_corner when gain=0.7071 fall=1
let corner_khz = f_corner / 1e3
print corner_khz

* TIME CONSTANT
* The step of 200 mV from 0.45 V passes 63.2 % at 0.5764 V.
tran 0.2u 300u
meas tran t_tau when v(out)=0.5764 rise=1 from=10u
let tau_us = (t_tau - 10.01u) * 1e6
print tau_us
.endc
.end
