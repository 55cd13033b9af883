OTRA alone: input resistance with a resistive outer loop

vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
vcm vcm 0 0.45
iib ibias 0 10u

* DEVICE UNDER TEST
xdut inp inn out vcm ibias pd vdd vss otra

* OUTER LOOP
* A resistor from OUT to INN stands in for the feedback pair, so that OUT rests near VCM.
rfb out inn 22k

* INJECTION
iinp 0 inp dc 0 ac 1

.control
op
let iq_ua = -i(vdd) * 1e6
let vout_mv = v(out) * 1e3
let vinp_mv = (v(inp) - v(vcm)) * 1e3
print iq_ua
print vout_mv
print vinp_mv

ac dec 40 100k 100meg
let zin = mag(v(inp))
meas ac rin_ohm find zin at=2e6
print rin_ohm
.endc
.end
