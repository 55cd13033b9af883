# OTRA and multiplier core

## Design

The otra is a current differencing input stage followed by a Miller-compensated common-source output. Each input is the source of a common-gate nfet_01v8_lvt (MNCP, MNCN) that carries the 20 uA standing current of an nfet sink (MNSP, MNSN). A local amplifier holds each input at VCM by driving that common-gate device, so the input resistance is the common-gate 1/gm divided by the local loop gain.

The INP current reaches the high-impedance node Z through one pfet mirror (MPMP1, MPMP2), and the INN current reaches Z directly through MNCN. Z therefore carries the difference INP - INN, with the extra mirror on the INP side as required. Each mirror device has a res_high_po resistor (RMP1, RMP2) from VDD to its source and its own n-well tied to that source. The degeneration (gm R about 2) sets the current matching, so the devices can be wide and fairly short. Each has 0.21 pF of gate capacitance against a gm of 250 uS, which puts the mirror pole far above the loop crossover.

The pfet_01v8_lvt output device MPO drives OUT against the sink MNO, with CC and RZ from Z to OUT. MPO is sized so that Z sits about 60 mV below DP at typical. The degeneration raises the output resistance of MPMP2, so this gap costs only 1.5 mV of systematic offset at vo.

In power-down (PD high) a local inverter makes PDB. IBIAS, DP, Z and the replica diode are pulled to VDD, the nfet reference and both error amplifier outputs to VSS, and OUT is pulled to VSS by MNSO.

The core is the quad M1 to M4, the feedback pair M5 and M6 and one dummy, all nfet_01v8_lvt with the body at VCM. The dummy is off (gate at VSS) and is connected from INP to INN, so it loads both inputs with the same junction and overlap capacitance.

## Ports

| Cell | Port order |
|---|---|
| otra | INP INN OUT VCM IBIAS PD VDD VSS |
| core | V1P V1N GP GN VC1 VC2 INP INN OUT VCM VDD VSS |

## Sizes

| Device | W/L (um) | Reason |
|---|---|---|
| M1 to M6, MD | 4/6 | K about 170 uA/V2 at typical (measured in triode at VC1), long for matching |
| MNCP, MNCN | 20/0.5 | weak inversion at 20 uA, own p-well with the body at the input |
| MNSP, MNSN | 16/12 | 20 uA from the 10 uA nfet reference MNB (8/12), low gm/Id for matching |
| MNAR, MNAP, MNAN | 60/3 | error amplifier, about 7 uA at typical, sigma Vt 0.4 mV |
| MPLR, MPLP, MPLN | 32/8 | pfet_01v8_lvt load, AR close to GP over the corners |
| MPMP1, MPMP2 | 50/1.2 | pfet_01v8_lvt, gm/Id about 12, own n-well at the source to keep Vsg low |
| RMP1, RMP2 | res_high_po 2/50 | about 8.3 kohm, 0.18 V at typical, leaves DP 0.11 V above INP at slow_cold with v1 = -100 mV |
| MPO | 64/2 | 110 uA with Z close to DP, L=2 for low leakage |
| MNO | 60/8 | 110 uA sink, OUT down to 0.25 V |
| CC | 15 x 15 MIM | loop UGF about 12 MHz at typical |
| RZ | res_high_po 1/6 | moves the Miller zero into the left half-plane |
| CGP, CGN | 18 x 18 MIM | inner loop UGF about 19 MHz, phase margin above 53 deg |
| MPB, MPR | 20/2 | pfet_01v8 reference, low Vdsat |
| MPI | 1/1 | long to cut leakage in power-down |

xschem/generate.py writes both schematics from its device tables, so sizes are changed there and the schematics regenerated. The offset analysis behind these sizes is in otra-offset.md.

## Benches

The loop, bandwidth and DC figures come from the macro testbenches (loop, bw, dc_v1), which run the whole analog path with the bias block. Two block testbenches with fixed bench bias served the first cut and were dropped once the macro testbenches covered the same figures. benches/otra.sp takes VCM, VC1, VC2, VC and the otra bias current from the bias cell on its own supply, because the amplifier current follows VCM and the slow corners must be judged at the levels of the bias block.

- benches/otra.sp loads the otra with the core, whose OUT pin is fed from OUT through a DC-only path so that the outer loop is open for AC. rin_ohm is the input impedance of the otra alone at 2 MHz (the current into the core is taken off), the worse of the two inputs. The inner loop gain is -A H, with A = GP/INP from a current injected at the input and H = INP/GP from a run with AC on the otra VCM pin, where the core body stays on a quiet node. iq_ua is the mean supply current in a transient, before PD rises, and ipd_na is taken after it. vg_err_mv is the larger of INP - VCM and INN - VCM before PD rises.

## Results

All figures are from the schematic, with `signoff sim signoff/empiq.toml BENCH --corner CORNER` run from the project root (`make sequencer` first for the power bench). The offset row uses `--samples 30` at typical and gives a mean of -0.2 mV and a sigma of 3.3 mV, so mean plus 3 sigma is 10.2 mV (first cut 46.5 mV, 14/3.5 mirror 12.0 mV). The nominal models give -1.5 mV.

| Figure | Limit | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| otra.rin_ohm | <= 300 | 192 | 228 | 107 | 212 |
| otra.inner_pm_deg | stable | 60 | 66 | 52 | 56 |
| otra.inner_ugf_mhz | | 19.6 | 14.3 | 35.5 | 22.3 |
| otra.iq_ua | <= 380 | 191 | 183 | 236 | 194 |
| otra.ipd_na | <= 40 at fast_hot | 2.4 | 2.0 | 2.8 | 14.4 |
| otra.vg_err_mv | +-2 at typical | 0.4 | -1.5 | -2.1 | 2.3 |
| loop.pm_deg | >= 55 | 72 | 66 | 84 | 77 |
| loop.ugf_mhz | >= 9 typical, >= 6 slow_hot | 11.4 | 12.2 | 9.2 | 9.6 |
| bw.bw_mhz | >= 4 | 12.0 | 15.4 | 8.5 | 8.5 |
| dc_v1.nonlin_pct | <= 3 | 0.62 | 0.50 | 0.27 | 1.35 |
| dc_v1.headroom_mv | >= 50 at slow_cold | 81 | 63 | 132 | 99 |
| power.iact_ua | <= 650 at typical | 312 | 301 | | 317 |
| power.wake_us | <= 2 at slow_cold | 1.19 | 1.39 | | 1.06 |
| power.ipd_na | <= 200 at fast_hot | 8.2 | 6.8 | | 76.9 |

With the 14/3.5 mirror the bw testbench gave 8.2, 10.5, 6.4 and 6.2 MHz at the same corners.

## Open points

- The error amplifier current follows VCM - Vt, so the otra draws 236 uA at slow_hot and the inner loop crosses at 35 MHz there with 52 deg.
- The degenerated mirror lowers dc_v1 gain_err_pct from -1.3 to -2.6 at typical, because its small-signal gain is gm/(gm + gds) at L = 1.2 um and the loop amplifies that error (otra-mirror-degeneration.md).
