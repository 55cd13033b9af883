# OTRA layout

The otra is drawn by layout/otra.tcl with the kit's generators. Every device is built from unit instances in rows. Each row carries its own horizontal met2 tracks, gate tracks above the devices and source and drain tracks over the strips, and a tap strip below. The tracks of a net are joined by a vertical met3 spine in one of two side channels, the INP side on the left and the INN side on the right at mirrored places. A track ends at its last via, so it runs only from its spine to the devices that use it.

![otra](../layout-otra.png)

The view is rendered from build/layout/otra.gds with `$PYTHON_EXE layout/render.py GDS PNG 900`.

## Floor plan

From top to bottom:

| Row | Devices | Units |
|---|---|---|
| 1 | MPSP, MPT, MPB, MPR, MPSN | pfet_01v8 2 x 5/2, in the order SP SP T T B T R T T T R T B T T SN SN, all gated by IBIAS |
| 2, 3 | MPAR, MPAP, MPAN | pfet_01v8_lvt 2 x 10/4, ten units each, P N R P N R P R N R P N R P N and the same reversed |
| 4 | MPSD, MPSB, MPCP, MPCR, MPCN, MPO, MPI, MPSZ | cascodes 2 x 10/1 in the centre, MPO as two 4 x 8/2 units on the OUT side |
| 5 | MPFP, MPMP1, MPMP2, MPMP1, MPFN | own n-wells, MPF 8 x 10/1, MPMP1 in two 2 x 12.5/1.2 halves around MPMP2 (4 x 12.5/1.2) |
| 6 | MNLP, MNLN, MNLR, MNLR, MNLN, MNLP, MNO | nfet_01v8 2 x 6/6 loads, MNO as three 2 x 10/8 units on the OUT side |
| 7 | MNSGP, MNI, MNSB, MNSP, MNSN, MNB, MNSN, MNSP, MNSR, MNSO, MNSGN | sinks 8/12, switches brought out sideways on met1 |
| 8 | MNCP, MNCN | nfet_01v8_lvt 4 x 5/0.5, each in an isolated p-well |
| 9 | REP, RMP1, RMP2, RMP2, RMP1, RZ, REN | res_high_po, RMP1 and RMP2 each as two 2/25 halves in series |
| 10 | CEP, CC, CEN | MIM, both plates brought up on met4 to the track band above them |

- The two input rows put all three error amplifier inputs on one centroid, and MPAP and MPAN are mirror images of each other in each row. The loads and the sinks are interdigitated about the centre in the same way.
- MNCP and MNCN are mirror images about the centre, 7 um apart, because each needs its own p-well at its own input. A common centroid would take four deep n-wells.
- MPMP1 is split in two halves around MPMP2, so that the mirror shares a centroid although each device has its own n-well. RMP1 and RMP2 follow the same order 1 2 2 1.
- MPO, MNO and MNSO sit on the right, next to the OUT spine.
- Nothing else runs on met3 or met4 over the MIM capacitors.
- The OTRA table is unchanged except for the removal of its wire loads. LVS merges the units of a device in parallel and the RMP halves in series, and compares the totals with the table.

## Wells

Rows 1 to 4 share one n-well at VDD, with an n-tap strip below each row. The followers and the mirror devices each sit in the n-well that the generator draws inside its guard ring, and the ring is tied to the source. MNCP and MNCN each sit in a p-well over a deep n-well, with the guard ring as the body at INP or INN. The n-well ring of each deep n-well is tied to VDD by met1 along its lower side. Rows 5 to 8 have p-tap strips at VSS.

The well capacitances land on driven nets, and no floating node is extracted. Each figure is the net's whole capacitance to that rail, wiring included.

| Well | Net | fF |
|---|---|---|
| MNCP, MNCN p-well to deep n-well | INP, INN to VDD | 56.3, 55.4 |
| MPFP, MPFN n-well | GP, GN to VSS | 31.3, 32.3 |
| MPMP1, MPMP2 n-wells | SP1, SP2 to VSS | 26.5, 19.6 |
| VDD n-well and deep n-wells | VDD to VSS | 1112 |

## Ports

| Port | Layer |
|---|---|
| INP, VCM, IBIAS, PD | met2, left channel |
| INN, OUT | met2, right channel |
| VDD | met2, row 1 source track |
| VSS | met2, cascode gate track |
| GP, GN | met2 labels on the row 1 tracks, not ports, for the probes of benches/otra.sp |

## Sign-off

`make layout` draws the cell and runs `signoff run -j 2 signoff/otra.toml`, which ends SIGNOFF PASS.

| Check | Result |
|---|---|
| drc | no violation (KLayout deck and Magic full rules) |
| lvs | 43 devices and 8 ports match |
| pex | 2734 fF of capacitance, 1112 fF of it between VDD and VSS |
| area | 30083 um² (174.7 x 172.3 um) |
| input_resistance (otra_rin.rin_ohm) | 159 to 194 ohm, limit 300 ohm |

Its testbench (benches/otra_rin.sp) holds VCM at 0.45 V, sinks 10 uA from IBIAS and closes the outer loop with 22 kohm from OUT to INN, in place of the feedback pair. It injects an AC current into INP and also prints the supply current (232 uA at typical).

Extracted wiring capacitance on the signal nets, each net's sum over all its couplings:

| Net | fF | Net | fF |
|---|---|---|---|
| INP | 180.1 | INN | 176.0 |
| GP | 75.9 | GN | 74.4 |
| EP | 67.2 | EN | 70.6 |
| DP | 75.8 | Z | 93.8 |
| SP1 | 70.5 | SP2 | 61.2 |
| OUT | 104.0 | AR | 96.5 |
| SE | 210.5 | NB | 147.5 |

INP and INN couple to each other by 12.8 fF and to VCM by 28.1 and 26.3 fF.

## Macro figures

The testbenches were run with `signoff sim signoff/empiq.toml BENCH --corner CORNER -j 2`, which simulates the extracted core, adder and otra with the other blocks on their schematics, and with `--schematic` added for the schematic column. The offset row used `--samples 30`. The schematics no longer carry the otra's wire loads, so the schematic figures differ a little from the earlier notes.

| Figure | Corner | Schematic | Extracted |
|---|---|---|---|
| bw.bw_mhz | typical | 13.23 | 12.07 |
| bw.bw_mhz | slow_cold | 15.99 | 15.02 |
| bw.bw_mhz | slow_hot | 10.31 | 9.49 |
| bw.bw_mhz | fast_hot | 9.41 | 8.58 |
| bw.bw_mhz | slow_cold_lowrc | 14.66 | 13.16 |
| loop.pm_deg | typical | 72.0 | 70.2 |
| loop.ugf_mhz | typical | 11.84 | 11.42 |
| loop.ugf_mhz | slow_hot | 9.07 | 8.71 |
| otra.rin_ohm | typical | 183.5 | 203.1 |
| otra.rin_ohm | slow_cold | 166.7 | 183.8 |
| otra.rin_ohm | slow_hot | 233.0 | 258.7 |
| otra.rin_ohm | fast_hot | 238.5 | 269.1 |
| otra.rin_ohm | slow_cold_lowrc | 173.8 | 190.9 |
| otra.inner_pm_deg | typical | 61.8 | 64.0 |
| otra.inner_pm_deg | fast_hot | 54.1 | 61.4 |
| dc_v1.nonlin_pct | typical | 0.70 | 0.79 |
| dc_v1.nonlin_pct | fast_hot | 1.28 | 1.39 |
| dc_v1.nonlin_pct | slow_cold_lowrc | 4.37 | 4.58 |
| offset.vos_mv, 3 sigma of 30 | typical | -15.5 to 10.0 | -14.7 to 12.1 |

Extraction costs 9 % of bandwidth at typical and 9 % at fast_hot. The input resistance rises by 10 to 13 %, almost all of it from wiring coupling onto the error amplifier nodes (note OTRA layout: input resistance after extraction). The nonlinearity at slow_cold_lowrc is unmet on the schematic already, where the bias block sets the triode headroom.

With the otra extracted, the system testbench gives demod_mv 76.9 and flag_errors 0 at typical, and the power testbench gives wake_vo_us 1.00 at slow_cold and 0.85 at slow_cold_lowrc.

## Simulation time

The extracted otra holds 183 transistor fingers against 43 devices in the schematic, and the transient testbenches slow down accordingly. At typical with `-j 2`, the system testbench takes 251 s (109 s with the otra on its schematic), dc_v1 22 s, offset with 30 samples 26 s, otra 15 s and bw 5 s. The system testbench is within the 5 min budget for one bench at one corner, but with less margin than before.
