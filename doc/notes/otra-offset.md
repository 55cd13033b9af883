# OTRA offset, second cut

## Where the offset came from

The macro offset testbench (benches/offset.sp, v1 = v2 = 0, whole analog path) gave 46.5 mV at typical on the first cut, as mean plus 3 sigma of 30 samples (mean 6.7 mV, sigma 13.3 mV). The kit models mismatch as a Vth shift of Avt / sqrt(W L) on every device, with Avt as below.

| Device | Avt (mV um) |
|---|---|
| nfet_01v8 | 3.36 |
| nfet_01v8_lvt | 5.46 |
| pfet_01v8 | 5.86 |
| pfet_01v8_lvt | 10.89 |

To rank the devices, we ran the offset deck at the nominal models with one extra Vth shift of one sigma on a single device at a time (a copy of each model subcircuit with an added delvto term, stepped with alterparam). The root sum of squares of the shifts in vo predicted 17 mV sigma on the first cut, close to the sampled 13 mV. Only otra devices mattered. The bias, adder and core together gave less than 0.5 mV, because at v1 = 0 the triode devices carry no current.

| Device (first cut) | Sigma Vt (mV) | Shift in vo (mV) |
|---|---|---|
| MPMP1, MPMP2 (pfet_01v8_lvt 8/1) | 3.85 | 9.0, 9.4 |
| MPLN, MPLP (pfet_01v8_lvt 4/2) | 3.85 | 5.7, 4.5 |
| MNAN, MNAP (nfet_01v8_lvt 16/2) | 0.96 | 4.7, 3.7 |
| MNSN, MNSP (nfet_01v8 8/2) | 0.84 | 3.6, 3.6 |

A virtual-ground error of 1 mV moves vo by 4 to 5 mV, and an offset current of 1 uA moves it by 23 mV.

## Changes

- MNAP, MNAN and the replica MNAR went from 16/2 to 60/3. The input term fell by 2.4x. The width also raises the amplifier current, which brings the slow_cold input resistance within its limit.
- The loads MPLR, MPLP and MPLN went from 4/2 to 32/8, so their gm is lower against that of the input devices. The width was picked so that AR stays close to GP over the corners (see otra-load-slow-hot.md).
- MNSP and MNSN went from 8/2 to 16/12, with MNB at 8/12, so the sinks run at lower gm/Id on 12x the area.
- MPMP1 and MPMP2 went from 8/1 to 14/3.5. Their gate capacitance sets a pole in the INP path only, so this size trades offset against bandwidth (see otra-mirror-bandwidth.md).
- MPO went from 40/1 to 40/2. Z now sits within 10 mV of DP, which takes the systematic part of the offset to 0.3 mV.
- CGP and CGN went from 11 x 11 to 18 x 18 to keep the inner loop phase margin with the larger amplifiers.

## Result

`signoff sim signoff/empiq.toml offset --corner typical --samples 30` now gives a mean of 1.7 mV and a sigma of 3.4 mV, which is 12.0 mV as mean plus 3 sigma against the 20 mV limit and the 15 mV target. The device ranking now predicts a sigma of 4.4 mV, with the mirror pair at 2.3 mV each and MNAN, MNAP at 2.0 and 1.6 mV. These four devices hold about 90 % of the variance, so any further cut must come from them.

| Part of the budget | Sigma in vo (mV) | Referred to the otra |
|---|---|---|
| Current terms (MPMP1, MPMP2, MNSP, MNSN) | 3.4 | 0.15 uA |
| Voltage terms (error amplifiers and loads) | 2.9 | about 0.6 mV |
| Systematic (nominal models) | 0.3 | |

## Degenerated mirror

The INP mirror is now 50/1.2 over res_high_po 2/50 (otra-core.md). With gm R about 2 the Vt term of each device falls to about 0.11 uA, against 0.16 uA for the 14/3.5 mirror, and the resistor mismatch adds about 0.03 uA. The offset testbench gives a sigma of 3.3 mV and 10.2 mV as mean plus 3 sigma.
