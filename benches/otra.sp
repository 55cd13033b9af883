OTRA virtual grounds, inner loop and supply current

.include benches/reference.spice

* SUPPLY AND REFERENCE
* The bias block has its own supply, so iq_ua and ipd_na are the otra's alone.
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0
vpd pdsrc 0 pwl(0 0 6u 0 6.002u {vdd})
rpd pdsrc pd 1k
xreference iref vddb bench_reference

* BIAS
xbias iref pd vcmbias vc vc1 vc2 vcarcm vth ibias ib_adder ib_comp vss vss vss vddb vss bias
cvcm vcmbias 0 5p
cvcarcm vcarcm 0 5p
rib_adder vddb ib_adder 20k
rib_comp vddb ib_comp 20k

* COMMON MODE
* The OTRA's VCM pin gets its own AC source, while the core load keeps a quiet body, so that
* the second AC run excites the error amplifiers alone.
ecm cmref 0 vcmbias 0 1
vcmac cmac cmref dc 0 ac 0
rcm cmac vcm 30k

* CORE DRIVE
rgp vc gp 2k
rgn vc gn 2k
rv1p cmref v1p 100
rv1n cmref v1n 100

* DEVICE UNDER TEST
xdut inp inn out vcm ibias pd vdd vss otra

* CORE LOAD
* The feedback devices see OUT through a DC-only path, so the outer loop is open for AC.
lfb out outdc 1e9
cfb outdc 0 1
vprp inp inpc 0
vprn inn innc 0
* The body pin takes 10 ohm from the quiet reference: with the drawn core's shorted
* end dummies sitting on an ideal source node, the transient stops at its first step.
rcmcore cmref cmcore 10
xcore v1p v1n gp gn vc1 vc2 inpc innc outdc cmcore vddb vss core
xlpf out demod vss lpf

* INJECTION
iinp 0 inp dc 0 ac 1
iinn 0 inn dc 0 ac 0

.control
save inp inn cmref xdut.gp xdut.gn i(vprp) i(vprn) i(vdd) out

* current into INP, then into INN, then AC on the OTRA's VCM pin
ac dec 40 10k 1g
alter @iinp[acmag] = 0
alter @iinn[acmag] = 1
ac dec 40 10k 1g
alter @iinn[acmag] = 0
alter @vcmac[acmag] = 1
ac dec 40 10k 1g

* INPUT RESISTANCE
setplot ac1
let zinp = mag(v(inp) / (1 - i(vprp)))
meas ac rinp find zinp at=2e6
setplot ac2
let zinn = mag(v(inn) / (1 - i(vprn)))
meas ac rinn find zinn at=2e6
let rin_ohm = ac1.rinp
if rinn > ac1.rinp
  let rin_ohm = rinn
end

* INNER LOOP
* Loop gain is -A*H, with A = GP/INP from the current run and H = INP/GP from the VCM run.
setplot ac3
let tp = -(ac1.v(xdut.gp) / ac1.v(inp)) * (v(inp) / v(xdut.gp))
let tn = -(ac2.v(xdut.gn) / ac2.v(inn)) * (v(inn) / v(xdut.gn))
let tpmag = mag(tp)
let tnmag = mag(tn)
let tpph = cph(tp) * 180 / pi
let tnph = cph(tn) * 180 / pi
meas ac tp2m find tpmag at=2e6
meas ac tn2m find tnmag at=2e6
meas ac fup when tpmag=1 fall=1
meas ac fun when tnmag=1 fall=1
meas ac php find tpph at=fup
meas ac phn find tnph at=fun
let inner_pm_deg = 180 + php
if phn < php
  let inner_pm_deg = 180 + phn
end
let inner_ugf_mhz = fup / 1e6
if fun < fup
  let inner_ugf_mhz = fun / 1e6
end
let inner_gain_2mhz = tp2m
if tn2m < tp2m
  let inner_gain_2mhz = tn2m
end

* SUPPLY CURRENT AND POWER-DOWN
tran 2n 10u
meas tran iq avg i(vdd) from=4u to=6u
meas tran ipd avg i(vdd) from=9u to=10u
meas tran voutpd find v(out) at=10u
meas tran vgp find v(inp) at=5u
meas tran vgn find v(inn) at=5u
meas tran vcmpin find v(cmref) at=5u
let iq_ua = -iq * 1e6
let ipd_na = -ipd * 1e9
let vout_pd_mv = voutpd * 1e3
let vg_err_mv = (vgp - vcmpin) * 1e3
if abs(vgn - vcmpin) > abs(vgp - vcmpin)
  let vg_err_mv = (vgn - vcmpin) * 1e3
end

setplot ac2
print rin_ohm
setplot ac3
print inner_pm_deg
print inner_ugf_mhz
print inner_gain_2mhz
setplot tran
print iq_ua
print ipd_na
print vout_pd_mv
print vg_err_mv
.endc
.end
