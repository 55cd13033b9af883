# OTRA and multiplier core

## Design

The otra is a current differencing input stage followed by a Miller-compensated common-source output. Each input is the source of a common-gate nfet_01v8_lvt (MNCP, MNCN) that carries the 20 uA standing current of an nfet sink (MNSP, MNSN). A local amplifier holds each input at VCM by driving that common-gate device, so the input resistance is the common-gate 1/gm divided by the local loop gain. The local amplifiers share a pfet_01v8_lvt input stage on a tail copied from IBIAS, with a replica input at VCM, and each drives its common-gate device through a pfet follower. The note OTRA error amplifiers on a mirrored current describes them.

The INP current reaches the high-impedance node Z through one pfet mirror (MPMP1, MPMP2), and the INN current reaches Z directly through MNCN. Z therefore carries the difference INP - INN, with the extra mirror on the INP side as required. Each mirror device has a res_high_po resistor (RMP1, RMP2) from VDD to its source and its own n-well tied to that source. The degeneration (gm R about 2) sets the current matching, so the devices can be wide and fairly short. Each has 0.21 pF of gate capacitance against a gm of 250 uS, which puts the mirror pole far above the loop crossover.

The pfet_01v8_lvt output device MPO drives OUT against the sink MNO, with CC and RZ from Z to OUT. MPO is sized so that Z sits about 60 mV below DP at typical. The degeneration raises the output resistance of MPMP2, so this gap costs only 1.5 mV of systematic offset at vo.

In power-down (PD high) a local inverter makes PDB. IBIAS, DP and Z are pulled to VDD, and the nfet reference, the amplifier load diode AR, GP and GN are pulled to VSS. OUT is pulled to VSS by MNSO.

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
| MPT | 90/2 | pfet_01v8, 45 uA tail from IBIAS, 15 uA per input |
| MPAR, MPAP, MPAN | 200/4 | pfet_01v8_lvt input, sigma Vt 0.39 mV, gm 190 to 225 uS |
| MPCR, MPCP, MPCN | 20/1 | pfet_01v8_lvt, gate at VSS, levels the input drains |
| MNLR, MNLP, MNLN | 24/6 | nfet_01v8 load mirror, AR low enough for MPCR at fast_hot |
| MPFP, MPFN | 80/1 | pfet_01v8_lvt follower in its own n-well, weak inversion for a small shift |
| MPSP, MPSN | 20/2 | 10 uA follower bias, copy of MPB |
| MPMP1, MPMP2 | 50/1.2 | pfet_01v8_lvt, gm/Id about 12, own n-well at the source to keep Vsg low |
| RMP1, RMP2 | res_high_po 2/50 | about 8.3 kohm, 0.18 V at typical, leaves DP 0.11 V above INP at slow_cold with v1 = -100 mV |
| MPO | 64/2 | 110 uA with Z close to DP, L=2 for low leakage |
| MNO | 60/8 | 110 uA sink, OUT down to 0.25 V |
| CC | 15 x 15 MIM | loop UGF about 12 MHz at typical |
| RZ | res_high_po 1/6 | moves the Miller zero into the left half-plane |
| CEP, CEN | 20 x 20 MIM | inner loop crossover 11 to 15 MHz |
| REP, REN | res_high_po 1/15 | about 5 kohm, zero just above the inner crossover |
| MPB, MPR | 20/2 | pfet_01v8 reference, low Vdsat |
| MPI | 1/1 | long to cut leakage in power-down |

Both schematics are drawn with wires in xschem, and sizes are changed on the sheets. The offset analysis behind these sizes is in otra-offset.md.

## Benches

The loop, bandwidth and DC figures come from the macro testbenches (loop, bw, dc_v1), which run the whole analog path with the bias block. Two block testbenches with fixed bench bias served the first cut and were dropped once the macro testbenches covered the same figures. benches/otra.sp takes VCM, VC1, VC2, VC and the otra bias current from the bias cell on its own supply, because the virtual grounds sit at the bias block's VCM and the slow corners must be judged at its levels.

- benches/otra.sp loads the otra with the core, whose OUT pin is fed from OUT through a DC-only path so that the outer loop is open for AC. rin_ohm is the input impedance of the otra alone at 2 MHz (the current into the core is taken off), the worse of the two inputs. The inner loop gain is -A H, with A = GP/INP from a current injected at the input and H = INP/GP from a run with AC on the otra VCM pin, where the core body stays on a quiet node. iq_ua is the mean supply current in a transient, before PD rises, and ipd_na is taken after it. vg_err_mv is the larger of INP - VCM and INN - VCM before PD rises.

## Results

All figures are from the schematic, with `signoff sim signoff/empiq.toml BENCH --corner CORNER` run from the project root (`make sequencer` first for the power bench). The figures of the present design at the five corners are in the note OTRA error amplifiers on a mirrored current, section Results.

The offset row (`--samples 30` at typical, 3 sigma about the mean) gave 46.5 mV on the first cut, 12.0 mV with the 14/3.5 mirror and 10.2 mV with the degenerated mirror. With the pfet error amplifiers it gives 14.5 mV. With the 14/3.5 mirror the bw testbench gave 8.2, 10.5, 6.4 and 6.2 MHz at typical, slow_cold, slow_hot and fast_hot.

## Open points

- The cascodes MPCR, MPCP and MPCN run in triode at typical and fast_hot. They still level the input drains within 40 mV, but a gate bias a little above VSS would give them room.
- The offset row (14.5 mV) sits just inside the 15 mV target.
- The degenerated mirror lowers dc_v1 gain_err_pct from -1.3 to -2.6 at typical, because its small-signal gain is gm/(gm + gds) at L = 1.2 um and the loop amplifies that error (otra-mirror-degeneration.md).
