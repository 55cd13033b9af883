# Bias

The bias block turns the 10 uA bench reference into the taps and bias currents of the macro. IREF is sunk by a diode-connected nfet_01v8 (MREF, W=5 L=2), and every current in the block is a copy of that unit. One nfet copy feeds a pfet master (MPB), whose copies feed two resistor legs that meet at VCM.

- Ladder leg: MPL feeds VC2, then 10 kohm to VC, 15 kohm to VC1, then the diode-connected replica MREP into VCM. VC2 - VC1 is 10 uA times 25 kohm of res_high_po, so the multiplier gain follows the resistor.
- VTH leg: MPT feeds ten 3 kohm units that end at VCM, and VTH is the top of the leg, 10 uA times 30 kohm above VCM (0.30 V at typical). The step follows the resistor and the mirrored current, from 274 mV at fast_hot to 348 mV at slow_hot, so it tracks DEMOD, which scales with 1/R.
- VCM is the 20 uA of both legs in 22.5 kohm (two 45 kohm legs in parallel), so VCM = 10 uA x 45 kohm as planned with half the source resistance, which the 5 pF wake-up needs.

MREP is nfet_01v8_lvt at the core length (L = 6 um), W = 7.5 um, with source and body at VCM. Its gate sits one Vgs above VCM at 10 uA, so VC1, VC and VC2 move with the triode threshold. The overdrive is 0.248 V at typical and 0.218 V at slow_cold.

## VCARCM

MFR is a diode-connected pfet_01v8 hung from VC, with its n-well tied to VC, carrying about 2 uA from a stack of four nfet units. It has the finger width of the adder followers and 8.5/80 of their width, which matches their current density, so its drain (VCARREP) sits one follower Vsg below VC. A second identical stack feeds the pfet diode MPIR, and MPI returns the same current into VC, so the ladder current below VC is not disturbed.

VCARREP is too weak to charge 5 pF, so a unity-gain buffer drives VCARCM. It is a pfet-input five-transistor amplifier (pair W=20 L=1 in their own well tied to the tail, nfet mirror W=4 L=4) with a 10 uA tail. A 20 x 20 um MIM capacitor (about 0.8 pF) on VCARCM keeps it stable with no user capacitor.

The master pfet has 60 kohm (RPB) between its drain and its gate. This drops its Vds to about 0.45 V, near that of the ladder feed, because the mirror error otherwise took VC2 - VC1 to 242 mV at typical.

xschem/generate.py writes bias.sch from its BIAS table, so sizes are changed there and the schematic is regenerated.

## Power-down

PD drives a small inverter (PDB). In power-down:

- MSWREF opens the IREF path, and the pin rises to the reference's supply.
- NG is pulled to VSS, PB and PIR to VDD, so every mirror is off.
- VC1, VCARREP, the buffer mirror and VCARCM are pulled to VSS. VC and VC2 follow VC1 through the ladder, VTH and VCM fall through their resistors.

The buffer tail node floats near 0.14 V in power-down. It is the source of the input pair and its well, not a gate.

## Ports

| Port | Level (typical) | Load assumed in the testbench |
|---|---|---|
| IREF | 10 uA in, 0.745 V | pfet mirror on its own supply |
| PD | CMOS, high = power-down | 1 kohm from the source |
| VCM | 0.450 V | 5 pF |
| VC | 1.275 V | 20 fF |
| VC1, VC2 | 1.127 V, 1.374 V | gate of one W=4 L=6 lvt device each |
| VCARCM | 0.301 V | 5 pF |
| VTH | 0.754 V | comparator gate |
| IB_OTRA, IB_ADDER, IB_COMP | 10 uA sunk | pfet diode W=16 L=1 |

## Results

Taken with `signoff sim signoff/empiq.toml bias --corner CORNER` on the schematic. iq_ua is the VDD current plus the IREF current, and ipd_na is the same sum with PD high. settle_us runs from PD falling to the last tap entering 1 % of its final value. pm_deg is the lower of the buffer's phase margins with 5 pF and with no user capacitor. feed_margin_mv and vth_feed_margin_mv are Vds - Vdsat of MPL and MPT, and ceiling_mv is VDD - 0.2 V minus the highest tap (VC2).

| Figure | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| vcm_v | 0.450 | 0.483 | 0.511 | 0.406 |
| vc1_v | 1.127 | 1.181 | 1.200 | 1.061 |
| vc_v | 1.275 | 1.339 | 1.366 | 1.195 |
| vc2_v | 1.374 | 1.444 | 1.478 | 1.284 |
| vcarcm_v | 0.301 | 0.277 | 0.456 | 0.321 |
| vth_v | 0.754 | 0.811 | 0.860 | 0.680 |
| vth_vcm_mv (VTH - VCM) | 303.8 | 328.5 | 348.3 | 273.6 |
| dvc_mv (VC2 - VC1) | 246.6 | 263.5 | 277.8 | 223.4 |
| vc1_ov_mv (VC1 - VCM - Vt) | 247.7 | 218.2 | 275.8 | 280.3 |
| feed_margin_mv | 293 | 133 | 76 | 471 |
| vth_feed_margin_mv | 913 | 766 | 694 | 1075 |
| ceiling_mv | 226 | 56 | 22 | 416 |
| iq_ua | 53.9 | 52.8 | 53.4 | 54.8 |
| ipd_na | 0.33 | 0.015 | 0.46 | 25.2 |
| ib_*_ua | 9.94 | 9.75 | 9.90 | 10.08 |
| settle_us | 0.73 | 0.78 | 0.78 | 0.67 |
| pm_deg | 82.4 | 82.9 | 82.8 | 81.9 |

## Open points

- The replica overdrive follows mobility, so VC1 - VCM - Vt reaches 0.28 V at 70 C against the 0.21 to 0.25 V aimed at. This is more triode headroom, but it takes VC2 to 1.478 V at slow_hot, 22 mV under the VDD - 0.2 V ceiling, and leaves the ladder feed 76 mV of margin.
- VCM is 0.483 V at slow_cold, not 0.50 V, because the nfet copies give 9.75 uA there.
- Mismatch has not been run. The VCARCM path adds the buffer offset and the MPI and replica stack mismatch (through about 40 kohm at VC) to the follower error.
