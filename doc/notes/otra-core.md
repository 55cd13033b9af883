# OTRA and multiplier core

## Design

The otra is a current differencing input stage followed by a Miller-compensated common-source output. Each input is the source of a common-gate nfet_01v8_lvt (MNCP, MNCN) that carries the 20 uA standing current of an nfet sink (MNSP, MNSN). A local amplifier holds each input at VCM by driving that common-gate device, so the input resistance is the common-gate 1/gm divided by the local loop gain.

The INP current reaches the high-impedance node Z through one pfet mirror (MPMP1, MPMP2), and the INN current reaches Z directly through MNCN. Z therefore carries the difference INP - INN, with the extra mirror on the INP side as required. The pfet_01v8_lvt output device MPO drives OUT against the sink MNO, with CC and RZ from Z to OUT. MPO is sized so that Z sits within 10 mV of DP at typical, which keeps the drain voltages of MPMP1 and MPMP2 equal and the systematic offset small.

In power-down (PD high) a local inverter makes PDB. IBIAS, DP, Z and the replica diode are pulled to VDD, the nfet reference and both error amplifier outputs to VSS, and OUT is pulled to VSS by MNSO.

The core is the quad M1 to M4, the feedback pair M5 and M6 and one dummy, all nfet_01v8_lvt with the body at VCM. The dummy is off (gate at VSS) and is connected from INP to INN, so it loads both inputs with the same junction and overlap capacitance.

## Ports

| Cell | Port order |
|---|---|
| otra | INP INN OUT VCM IBIAS PD VDD VSS |
| core | V1P V1N GP GN VC1 VC2 INP INN OUT VCM VSS |

## Sizes

| Device | W/L (um) | Reason |
|---|---|---|
| M1 to M6, MD | 4/6 | K about 170 uA/V2 at typical (measured in triode at VC1), long for matching |
| MNCP, MNCN | 20/0.5 | weak inversion at 20 uA, own p-well with the body at the input |
| MNSP, MNSN | 16/12 | 20 uA from the 10 uA nfet reference MNB (8/12), low gm/Id for matching |
| MNAR, MNAP, MNAN | 60/3 | error amplifier, about 7 uA at typical, sigma Vt 0.4 mV |
| MPLR, MPLP, MPLN | 32/8 | pfet_01v8_lvt load, AR close to GP over the corners |
| MPMP1, MPMP2 | 14/3.5 | pfet_01v8_lvt, low Vsg for the common-gate devices, area set against the mirror pole |
| MPO | 40/2 | 110 uA with Z level with DP, L=2 for low leakage |
| MNO | 60/8 | 110 uA sink, OUT down to 0.25 V |
| CC | 15 x 15 MIM | loop UGF about 12 MHz at typical |
| RZ | res_high_po 1/6 | moves the Miller zero into the left half-plane |
| CGP, CGN | 18 x 18 MIM | inner loop UGF about 19 MHz, phase margin above 53 deg |
| MPB, MPR | 20/2 | pfet_01v8 reference, low Vdsat |
| MPI | 1/1 | long to cut leakage in power-down |

xschem/generate.py writes both schematics from its device tables, so sizes are changed there and the schematics regenerated. The offset analysis behind these sizes is in otra-offset.md.

## Benches

benches/core_loop.sp and benches/core_dc.sp feed the blocks from bench bias. VCM is 0.45 V through 30 kohm, VC1 comes from a diode replica of the triode device (4.5 uA, source and body at 0.45 V), VC2 is VC1 + 0.25 V, both through 20 kohm, VC is 1.25 V and GP, GN go through 2 kohm. V1P and V1N are driven through 100 ohm, and OUT is loaded by the lpf cell. benches/otra.sp takes VCM, VC1, VC2, VC and the otra bias current from the bias cell on its own supply, because the amplifier current follows VCM and the slow corners must be judged at the levels of the bias block.

- benches/otra.sp loads the otra with the core, whose OUT pin is fed from OUT through a DC-only path so that the outer loop is open for AC. rin_ohm is the input impedance of the otra alone at 2 MHz (the current into the core is taken off), the worse of the two inputs. The inner loop gain is -A H, with A = GP/INP from a current injected at the input and H = INP/GP from a run with AC on the otra VCM pin, where the core body stays on a quiet node. iq_ua is the mean supply current in a transient, before PD rises, and ipd_na is taken after it. vg_err_mv is the larger of INP - VCM and INN - VCM before PD rises.
- benches/core_loop.sp breaks the loop at VO with Tian's probe (a series voltage source and a shunt current source in two AC runs) and prints pm_deg and ugf_mhz, then bw_mhz from vo/v2 with v1 = 100 mV.
- benches/core_dc.sp sweeps v1 over +-100 mV at v2 = 100 mV and fits a least-squares line. Vt for headroom_mv is read from replica devices whose terminals are copied from each core device, drain on the higher channel node.

## Results

All figures are from the schematic, with `signoff sim signoff/empiq.toml BENCH --corner CORNER` run from the worktree root. The offset row uses `--samples 30` at typical and gives a mean of 1.7 mV and a sigma of 3.4 mV, so mean plus 3 sigma is 12.0 mV (first cut 46.5 mV).

| Figure | Limit | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| otra.rin_ohm | <= 300 | 195 | 234 | 110 | 217 |
| otra.inner_pm_deg | stable | 62 | 68 | 54 | 58 |
| otra.inner_ugf_mhz | | 19.4 | 14.1 | 35.1 | 22.1 |
| otra.iq_ua | <= 380 | 191 | 183 | 236 | 195 |
| otra.ipd_na | <= 40 at fast_hot | 2.4 | 2.0 | 2.7 | 10.9 |
| otra.vg_err_mv | +-2 at typical | 0.4 | -1.5 | -2.1 | 2.3 |
| loop.pm_deg | >= 55 | 76 | 70 | 89 | 82 |
| loop.ugf_mhz | >= 9 typical, >= 6 slow_hot | 12.5 | 12.7 | 10.0 | 10.9 |
| bw.bw_mhz | >= 4 | 8.2 | 10.5 | 6.4 | 6.2 |
| dc_v1.nonlin_pct | <= 3 | 0.37 | 0.34 | 0.50 | 1.38 |
| dc_v1.headroom_mv | >= 50 at slow_cold | 78 | 61 | 129 | 93 |
| core_loop.pm_deg | | 87 | 80 | 92 | 93 |
| core_loop.ugf_mhz | | 11.8 | 10.5 | 8.0 | 10.9 |
| core_loop.bw_mhz | | 9.1 | 10.9 | 6.6 | 7.6 |
| core_dc.nonlin_pct | | 0.56 | 0.71 | 0.31 | 0.58 |
| core_dc.headroom_mv | | 66 | 42 | 99 | 94 |

## Open points

- The bandwidth at the carrier port fell from 13.9 MHz to 8.2 MHz at typical (6.2 MHz at fast_hot), because the larger INP mirror puts a pole in the INP path (otra-mirror-bandwidth.md). The 8 MHz stretch row at typical is met with little room.
- The error amplifier current follows VCM - Vt, so the otra draws 236 uA at slow_hot and the inner loop crosses at 35 MHz there with 54 deg.
- core_dc.headroom_mv is 42 mV at slow_cold with the fixed bench bias of core_dc.sp. The macro dc_v1 testbench, which uses the bias block, gives 61 mV.
- benches/power.sp stops on its power-down measures (`to={tpd}` is not accepted by meas in a control block), so the macro supply current was not taken from it.
