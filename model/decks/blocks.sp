Model parameters of the demodulator: DC sweeps of v1, carrier-port AC and noise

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
vpd pd 0 0
vcpol cpol 0 0

* ELECTRODE
* vone is the single-sided v1 and the noise input
vone v1 0 dc 0 ac 1
evcm vcm_sense 0 vcm 0 1
ev1p v1p_source vcm_sense v1 0 1
ev1n v1n_source vcm_sense v1 0 -1
rv1p v1p_source v1p 100
rv1n v1n_source v1n 100

* CARRIER
* vtwo is the single-sided v2 and the AC input
vtwo v2 0 dc 0.1 ac 0
ecarp carp_source vcarcm v2 0 1
ecarn carn_source vcarcm v2 0 -1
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

* NOISE, V2 = 100 MV DC, INPUT REFERRED TO V1
* It runs first because a save list leaves the noise analysis no data.
* The solver must stay Sparse, because KLU breaks .noise.
noise v(demod, vcm) vone dec 10 10 10meg 1
setplot noise1
wrdata noise_spectrum.txt inoise_spectrum onoise_spectrum
setplot noise2
set filetype=ascii
write noise_totals.raw all
setplot new

save v(demod) v(vcm) v(xdut.xchannel.vo) v(xdut.vc1) v(xdut.vc2)

* DC SWEEPS OF V1 AT V2 = +100, 0 AND -100 MV
dc vone -0.1 0.1 0.005
let vo = v(demod) - v(vcm)
wrdata dc_plus.txt vo
alter vtwo dc = 0
dc vone -0.1 0.1 0.005
let vo = v(demod) - v(vcm)
let dvc = v(xdut.vc2) - v(xdut.vc1)
wrdata dc_zero.txt vo dvc
alter vtwo dc = -0.1
dc vone -0.1 0.1 0.005
let vo = v(demod) - v(vcm)
wrdata dc_minus.txt vo

* CARRIER PORT, V1 = 100 MV DC
alter vone ac = 0
alter vtwo ac = 1
alter vone dc = 0.1
alter vtwo dc = 0
ac dec 40 1k 200meg
let otra = mag(v(xdut.xchannel.vo))
let filter = mag(v(demod) / v(xdut.xchannel.vo))
wrdata ac.txt otra filter
.endc
.end
