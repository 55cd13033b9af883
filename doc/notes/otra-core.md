# OTRA and multiplier core, first cut

## Design

The otra is a current differencing input stage followed by a Miller-compensated common-source output. Each input is the source of a common-gate nfet_01v8_lvt (MNCP, MNCN) that carries the 20 uA standing current of an nfet sink (MNSP, MNSN). A local amplifier holds each input at VCM by driving that common-gate device, so the input resistance is the common-gate 1/gm divided by the local loop gain.

The INP current reaches the high-impedance node Z through one pfet mirror (MPMP1, MPMP2), and the INN current reaches Z directly through MNCN. Z therefore carries the difference INP - INN, with the extra mirror on the INP side as required. The pfet_01v8_lvt output device MPO drives OUT against the sink MNO, with CC and RZ from Z to OUT. The mirror and the output device run at the same current density, so Z and DP sit at the same voltage.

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
| MNSP, MNSN | 8/2 | 20 uA from the 10 uA nfet reference MNB (4/2) |
| MNAR, MNAP, MNAN | 16/2 | error amplifier, about 5 uA at typical |
| MPLR, MPLP, MPLN | 4/2 | pfet_01v8_lvt load, AR near 1.2 V |
| MPMP1, MPMP2 | 8/1 | pfet_01v8_lvt, low Vsg so that DP and Z leave the common-gate devices in saturation |
| MPO | 40/1 | 100 uA at the density of MPMP1 |
| MNO | 40/2 | 100 uA sink, OUT down to 0.25 V |
| CC | 15 x 15 MIM | loop UGF about 10 MHz with g6 - g5 near 44 uS |
| RZ | res_high_po 1/6 | moves the Miller zero into the left half-plane |
| CGP, CGN | 11 x 11 MIM | inner loop UGF about 17 MHz, phase margin above 65 deg |
| MPB, MPR | 20/2 | pfet_01v8 reference, low Vdsat |

xschem/generate.py writes both schematics from its device tables, so sizes are changed there and the schematics regenerated.

## Benches

The benches feed the blocks from bench bias. VCM is 0.45 V through 30 kohm, VC1 comes from a diode replica of the triode device (4.5 uA, source and body at 0.45 V), VC2 is VC1 + 0.25 V, both through 20 kohm, VC is 1.25 V and GP, GN go through 2 kohm. V1P and V1N are driven through 100 ohm, and OUT is loaded by the lpf cell.

- benches/otra.sp loads the otra with the core, whose OUT pin is fed from OUT through a DC-only path so that the outer loop is open for AC. rin_ohm is the input impedance of the otra alone at 2 MHz (the current into the core is taken off), the worse of the two inputs. The inner loop gain is -A H, with A = GP/INP from a current injected at the input and H = INP/GP from a run with AC on the otra VCM pin, where the core body stays on a quiet node. iq_ua is the mean supply current in a transient, before PD rises, and ipd_na is taken after it.
- benches/core_loop.sp breaks the loop at VO with Tian's probe (a series voltage source and a shunt current source in two AC runs) and prints pm_deg and ugf_mhz, then bw_mhz from vo/v2 with v1 = 100 mV.
- benches/core_dc.sp sweeps v1 over +-100 mV at v2 = 100 mV and fits a least-squares line. Vt for headroom_mv is read from replica devices whose terminals are copied from each core device, drain on the higher channel node.

## Results

All figures are from the schematic, with `signoff sim signoff/empiq.toml BENCH --corner CORNER` run from the worktree root.

| Figure | Target | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| otra.rin_ohm | <= 300 | 203 | 510 | 245 | 111 |
| otra.inner_pm_deg | stable | 73 | 78 | 74 | 67 |
| otra.inner_ugf_mhz | | 16.6 | 5.8 | 15.4 | 34.7 |
| otra.iq_ua | <= 380 | 177 | 175 | 179 | 184 |
| otra.ipd_na | about 40 at fast_hot | 1.0 | 0.4 | 1.4 | 51 |
| core_loop.ugf_mhz | >= 9 typical, >= 6 slow_hot | 10.3 | 9.5 | 7.6 | 10.1 |
| core_loop.pm_deg | >= 55 | 78 | 77 | 79 | 80 |
| core_loop.bw_mhz | | 15.3 | 13.2 | 11.1 | 15.1 |
| core_dc.nonlin_pct | <= 1.5 | 1.36 | 1.39 | 0.77 | 1.95 |
| core_dc.gain_err_pct | | -3.7 | -2.6 | -3.6 | -6.1 |
| core_dc.headroom_mv | >= 50 at slow_cold | 66 | 43 | 100 | 93 |

## Open points

- slow_cold: rin_ohm is 510 ohm and headroom_mv is 43 mV. The bench holds VCM at 0.45 V and sets VC1 with a fixed replica current, while the bias block puts VCM at 0.50 V and VC2 - VC1 at 0.285 V there. Both figures must be rerun with the bias block's levels before the otra or the bench bias is changed.
- fast_hot: nonlin_pct is 1.95 % and ipd_na is 51 nA, against a 40 nA share.
- The power-down bench at fast_hot was not traced to a device.
- Offset (voltage and current) has not been simulated with mismatch. The common-mode error of the virtual grounds against VCM is 2.5 mV at typical, over the 2 mV budget.
- The loop was measured at low res/cap only as far as fast_hot goes. The other crossings were not run.
