# Bias

The bias block turns the 10 uA bench reference into the taps and bias currents of the macro. IREF is sunk by a diode-connected nfet_01v8 (MREF, W=20 L=8). Its one matched partner, MSINK, sets the ladder current and with it VC2 - VC1, so the multiplier gain depends on a single mirror pair and the ladder resistors.

- Gain pair: MREF and MSINK are the same large device (W=20 L=8, about 0.4 % current sigma). A third copy, MNP, feeds the pfet master MPB. MSINK's drain is held near MREF's Vds by a cascode (MCAS) whose gate is the VCM follower's gate VG.
- Unit currents: a PB copy (MPN) feeds a small nfet diode (MNCD, W=5 L=2), and IB_OTRA, IB_ADDER, IB_COMP and the VCARCM replica stacks are copied from it. This keeps the large L=8 gates off the many small copies, which would slow the wake-up.
- PB copies: MPB is W=40 L=1 (Vdsat about 0.1 V at 10 uA), and every copy keeps its width per microampere: MPL (W=128, 32 uA), MPTAIL, MPN and MPG (W=40, 10 uA each). RPB (60 kohm) drops the master's Vds to the level of its copies.

## Ladder

MPL feeds 32 uA into VC2. The replica MREP (nfet_01v8_lvt W=3.3 L=6, source and body at VCM, in the triode devices' isolated p-well) is diode-connected at VC2 and takes the 20 uA that MSINK and the VTH divider leave. The ladder runs from VC2 through 10 kohm to VC and 15 kohm to VC1, where MSINK takes its 10 uA.

VC2 therefore sits one replica Vgs above VCM, and VC2 - VC1 = 10 uA x 25 kohm follows res_high_po. The headroom of M5 (gate VC1) at full scale is the replica overdrive minus (VC2 - VC1) minus 0.04 V²/(VC2 - VC1). The last two terms move by less than 30 mV over the resistor corners, so one replica size holds the headroom at both passive ends. M6 and M1 to M4 have more headroom than M5.

The replica's overdrive (0.48 V at ss and -10 C) rises by about a quarter at 70 C. Its width trades the cold headroom against the hot corner, where a high VC1 and VC2 take the ladder feed close to triode and weaken the OTRA's railing with the electrode off. W=3.3 um gives 69.6 mV of headroom at slow_cold (core extracted) and about VCM + 0.42 V of electrode-off DEMOD at slow_hot.

## VTH

VTH is the tap of a res_high_po divider from VC2 to VCM (eleven 35 kohm units above, four below), so VTH - VCM is 4/15 of the replica's Vgs, 0.26 V at typical. It carries about 1.9 uA, which MPL supplies on top of the replica and ladder currents. VTH - VCM stays between 259 and 275 mV over the five corners.

The first VTH was a leg of 30 kohm fed with a mirrored 10 uA, so VTH - VCM followed the resistors (251 mV at slow_cold_lowrc, 352 mV at slow_hot). That put the threshold lowest where the in-range DEMOD is highest (res low, 182 mV with in-phase square waves at slow_cold_lowrc) and highest where the electrode-off DEMOD is lowest (res high, VCM + 0.36 V in the worst of 8 mismatch samples at slow_hot). In that sample FLAG rose 101 us after the electrode came off, after its sample. The divider gives at least 65 mV between each trip and the DEMOD that it must clear at those corners, and the 8 samples at slow_hot then gave no wrong FLAG sample (doc/crossings.rst).

## VCM

VCM carries the replica's 20 uA and the divider's 1.9 uA, and the OTRA's and the core's wells inject VO's 2 MHz swing into it (about 1.8 uA peak to peak from M5 and M6 alone). A resistor leg that sinks 22 uA at 0.45 V is about 20 kohm, too high for the 1 mV ripple limit, so VCM is driven by a source follower.

- MPG feeds 10 uA into the replica diode MVR (nfet_01v8 W=30 L=0.5) and a 45 kohm res_high_po leg, so VR = 10 uA x 45 kohm, as VCM was before.
- The follower MVF (W=120 L=0.5) has 4 times MVR's width and runs at 40 uA, so VCM = VR. A 1 pF MIM capacitor (CVG) holds its gate.
- MSF sinks 62 uA from VCM, which is the follower's 40 uA, the replica's 20 uA and the divider's current. The follower keeps a current margin of more than 30 uA over mirror errors.

The follower's output resistance is about 1 kohm, and its local loop has more than 100 degrees of phase margin with 5 pF and with no user capacitor.

## VCARCM

MFR is a diode-connected pfet_01v8 hung from VC, with its n-well tied to VC, carrying about 2 uA from a stack of four nfet units. It has the finger width of the adder followers and 8.5/80 of their width, which matches their current density, so its drain (VCARREP) sits one follower Vsg below VC. A second identical stack feeds the pfet diode MPIR, and MPI returns the same current into VC, so the ladder current below VC is not disturbed.

A unity-gain pfet-input buffer drives VCARCM from VCARREP (pair W=20 L=1 in their own well tied to the tail, nfet mirror W=4 L=4, 10 uA tail from MPTAIL). A 20 x 20 um MIM capacitor (about 0.8 pF) on VCARCM keeps it stable with no user capacitor.

bias.sch is drawn with wires in xschem, and sizes are changed on the sheet.

## Power-down

PD drives a small inverter (PDB). In power-down:

- MSWREF opens the IREF path, and the pin rises to the reference's supply.
- NG, NC and VG are pulled to VSS and PB and PIR to VDD, so every mirror and the follower are off.
- VC1, VCM, VCARREP, the buffer mirror and VCARCM are pulled to VSS. VC and VC2 follow through the ladder and the replica, and VTH through its leg.

The buffer tail node floats near 0.14 V in power-down. It is the source of the input pair and its well, not a gate.

## Ports

| Port | Level (typical) | Load assumed in the testbench |
|---|---|---|
| IREF | 10 uA in | pfet mirror on its own supply |
| PD | CMOS, high = power-down | 1 kohm from the source |
| VCM | 0.454 V | 5 pF |
| VC | 1.339 V | 20 fF |
| VC1, VC2 | 1.191 V, 1.438 V | gate of one W=4 L=6 lvt device each |
| VCARCM | 0.363 V | 5 pF |
| VTH | 0.761 V | comparator gate |
| IB_OTRA, IB_ADDER, IB_COMP | 10 uA sunk | pfet diode W=16 L=1 |

## Results

All figures are from the schematic. The tap budget is taken with `signoff sim signoff/empiq.toml bias --corner CORNER`. iq_ua is the VDD current plus the IREF current, and ipd_na is the same sum with PD high. settle_us runs from PD falling to the last tap entering 1 % of its final value. pm_deg is the lower of the VCARCM buffer's phase margins with 5 pF and with no user capacitor, and vcm_pm_deg the same for the VCM follower. The feed margin is Vds - Vdsat of MPL, and ceiling_mv is VDD - 0.2 V minus the highest tap (VC2).

| Figure | typical | slow_cold | slow_hot | fast_hot | slow_cold_lowrc |
|---|---|---|---|---|---|
| vcm_v | 0.454 | 0.491 | 0.520 | 0.410 | 0.370 |
| vc1_v | 1.192 | 1.196 | 1.265 | 1.185 | 1.139 |
| vc_v | 1.340 | 1.359 | 1.436 | 1.315 | 1.261 |
| vc2_v | 1.439 | 1.469 | 1.550 | 1.403 | 1.342 |
| vcarcm_v | 0.364 | 0.297 | 0.523 | 0.438 | 0.201 |
| vth_v | 0.717 | 0.752 | 0.795 | 0.675 | 0.629 |
| vth_vcm_mv (VTH - VCM) | 262.6 | 260.7 | 274.8 | 264.7 | 259.5 |
| dvc_mv (VC2 - VC1) | 247.2 | 273.3 | 285.6 | 218.2 | 203.6 |
| vc1_ov_mv (VC1 - VCM - Vt) | 296.0 | 212.1 | 320.0 | 388.4 | 277.0 |
| feed_margin_mv | 267 | 145 | 47 | 395 | 272 |
| ceiling_mv | 161 | 31 | -50 | 297 | 158 |
| iq_ua | 130.3 | 130.3 | 131.3 | 130.0 | 128.8 |
| ipd_na | 0.35 | 0.02 | 0.60 | 25.5 | 0.02 |
| ib_otra_ua | 10.18 | 9.90 | 10.19 | 10.43 | 9.82 |
| settle_us | 0.75 | 0.83 | 0.83 | 0.69 | 0.67 |
| pm_deg | 81.8 | 82.4 | 82.3 | 81.1 | 82.6 |
| vcm_pm_deg | 103.8 | 103.7 | 104.0 | 104.1 | 104.5 |

The whole path, from `signoff run signoff/empiq.toml`. Headroom is the least Vgs - Vt - Vds of the six triode devices over the v1 sweep, and the margins are the least Vds - Vdsat of MPL and of the adder's follower sources over the same sweep.

| Figure | typical | slow_cold | slow_hot | fast_hot | slow_cold_lowrc |
|---|---|---|---|---|---|
| dc_v1 headroom_mv | 143.3 | 69.6 | 189.3 | 220.9 | 88.6 |
| dc_v1 nonlin_pct | 0.18 | 0.54 | 0.43 | 1.66 | 0.79 |
| dc_v1 gain_err_pct | -3.8 | -12.1 | -17.3 | 6.8 | 17.1 |
| dc_v1 feed_margin_mv | 267 | 145 | 47 | 395 | 272 |
| dc_v1 source_margin_mv | 266 | 157 | 65 | 381 | 252 |
| system vcm_ripple_mv | 0.45 | 0.36 | 0.30 | 0.56 | 0.48 |
| system demod_mv | 75.5 | 70.5 | 64.6 | 81.8 | 92.7 |

The second table is from the full run with core, adder and otra extracted.

Over 30 mismatch samples at typical, the gain testbench gives a sigma/mean of 1.29 % for the multiplier gain in the full run. That testbench drives IREF from a plain 10 uA source, because the bench reference's own mirror spreads by about 2 %, which is a tolerance of the chip's reference and not of the macro.

The block draws about 130 uA: 10 uA each in IREF, MNP, MPN, MPTAIL and MPG, 32 uA in MPL, 40 uA in the VCM follower and 4 uA in the two VCARCM stacks.

## Open points

- The electrode-off DEMOD at slow_hot settles near VCM + 0.42 V (0.36 V in the worst of 8 mismatch samples), against a VTH of VCM + 0.275 V. A replica overdrive that does not rise with temperature would let the hot corner rail as hard as at -10 C without giving up cold headroom.
- MPL keeps 47 mV of Vds - Vdsat and VC2 is 50 mV above VDD - 0.2 V at slow_hot.
- demod_mv at slow_hot is 64.6 mV against 60 mV, and 55.7 mV in the worst of 8 mismatch samples. The ladder current no longer falls at the slow corners through two mirror errors, so the gain there follows the resistors alone.
- The block draws 130 uA against the 60 uA first planned, mostly the 32 uA ladder feed and the 40 uA VCM follower. The macro draws 436 uA at typical against 650 uA.
- VCARCM is 0.205 V at slow_cold_lowrc. At the -10 C crossings (`signoff sim crossings/crossings.toml dc_v1 --corner CORNER`) dc_v1 gives 0.325 V at fs and 0.174 V at sf (0.144 V on the previous bias), so at sf the carrier trough keeps 74 mV above VSS against the 0.1 V budget. The headroom there is 81 mV at both.
- The replica current is the difference of MPL and MSINK, so the headroom spreads under mismatch. Over 30 samples at slow_cold (`signoff sim signoff/empiq.toml dc_v1 --corner slow_cold --samples 30`) it runs from 55.1 to 88.0 mV with a sigma of 8.2 mV.
