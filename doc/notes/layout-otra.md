# OTRA layout

The otra is drawn by layout/otra.tcl with the kit's generators. Every device is built from unit instances in rows. Each row carries its own horizontal met2 tracks, gate tracks above the devices and source and drain tracks over the strips, and a tap strip below. The tracks of a net are joined by a vertical met3 spine in one of two side channels, the INP side on the left and the INN side on the right at mirrored places. A track ends at its last via, so it runs only from its spine to the devices that use it.

![otra](../layout-otra.png)

The view is rendered from build/layout/otra.gds with `$PYTHON_EXE layout/render.py GDS PNG 700`.

## Floor plan

From top to bottom:

| Row | Devices | Units |
|---|---|---|
| 1 | MPSP, MPT, MPB, MPR, MPSN | pfet_01v8 10/2, in the order SP SP T T B T R T T T R T B T T SN SN, all gated by IBIAS |
| 2, 3 | MPAR, MPAP, MPAN | pfet_01v8_lvt 20/4, ten units each, P N R P N R P R N R P N R P N and the same reversed |
| 4 | MPSD, MPSB, MPCP, MPCR, MPCN, MPO, MPI, MPSZ | cascodes 2 x 10/1 in the centre, MPO as two 4 x 8/2 units on the OUT side |
| 5 | MPFP, MPMP1, MPMP2, MPMP1, MPFN | own n-wells, MPF 4 x 20/1, MPMP1 in two 2 x 12.5/1.2 halves around MPMP2 (4 x 12.5/1.2) |
| 6 | MNLP, MNLN, MNLR, MNLR, MNLN, MNLP, MNO | nfet_01v8 12/6 loads, MNO as three 2 x 10/8 units on the OUT side |
| 7 | MNSGP, MNI, MNSB, MNSP, MNSN, MNB, MNSN, MNSP, MNSR, MNSO, MNSGN | sinks 8/12, switches brought out sideways on met1 |
| 8 | MNCP, MNCN | nfet_01v8_lvt 4 x 5/0.5, each in an isolated p-well |
| 9 | REP, RMP1, RMP2, RMP2, RMP1, RZ, REN | res_high_po, RMP1 and RMP2 each as two 2/25 halves in series |
| 10 | CEP, CC, CEN | MIM, both plates brought up on met4 to the track band above them |

- Wide single-finger units keep the extracted device count low (see Simulation time). In rows 1 to 3 and 6 the right half of a row is the mirror image of the left one, strips included.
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
| MNCP, MNCN p-well to deep n-well | INP, INN to VDD | 35.9, 36.1 |
| MPFP, MPFN n-well | GP, GN to VSS | 29.9, 30.4 |
| MPMP1, MPMP2 n-wells | SP1, SP2 to VSS | 25.0, 18.9 |
| VDD n-well and deep n-wells | VDD to VSS | 1181 |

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
| pex | 2575 fF of capacitance, 1181 fF of it between VDD and VSS |
| area | 25490 um² (123.3 x 206.8 um) |
| input_resistance (otra_rin.rin_ohm) | 156 to 192 ohm, limit 300 ohm |

Its testbench (benches/otra_rin.sp) holds VCM at 0.45 V, sinks 10 uA from IBIAS and closes the outer loop with 22 kohm from OUT to INN, in place of the feedback pair. It injects an AC current into INP and also prints the supply current (232 uA at typical).

Extracted wiring capacitance on the signal nets, each net's sum over all its couplings:

| Net | fF | Net | fF |
|---|---|---|---|
| INP | 137.7 | INN | 134.2 |
| GP | 74.6 | GN | 72.9 |
| EP | 52.7 | EN | 59.5 |
| DP | 65.4 | Z | 79.8 |
| SP1 | 63.0 | SP2 | 54.5 |
| OUT | 92.4 | AR | 72.8 |
| SE | 213.5 | NB | 136.7 |

INP and INN couple to each other by 9.4 fF and to VCM by 17.6 and 15.1 fF.

## Macro figures

The figures below were taken before the bias block was rebuilt (ladder hung from VC2, VCM follower, VTH divider). The figures of the final circuit, with core, adder and otra extracted, are in the README's results.

The testbenches were run with `signoff sim signoff/empiq.toml BENCH --corner CORNER -j 2`, which simulates the extracted core, adder and otra with the other blocks on their schematics, and with `--schematic` added for the schematic column. The offset row used `--samples 30`. The schematics no longer carry the otra's wire loads, so the schematic figures differ a little from the earlier notes.

| Figure | Corner | Schematic | Extracted |
|---|---|---|---|
| bw.bw_mhz | typical | 13.23 | 12.31 |
| bw.bw_mhz | slow_cold | 15.99 | 15.28 |
| bw.bw_mhz | slow_hot | 10.31 | 9.63 |
| bw.bw_mhz | fast_hot | 9.41 | 8.72 |
| bw.bw_mhz | slow_cold_lowrc | 14.66 | 13.42 |
| loop.pm_deg | typical | 72.0 | 70.3 |
| loop.ugf_mhz | typical | 11.84 | 11.42 |
| loop.ugf_mhz | slow_hot | 9.07 | 8.72 |
| otra.rin_ohm | typical | 183.5 | 202.5 |
| otra.rin_ohm | slow_cold | 166.7 | 182.9 |
| otra.rin_ohm | slow_hot | 233.0 | 257.6 |
| otra.rin_ohm | fast_hot | 238.5 | 269.9 |
| otra.rin_ohm | slow_cold_lowrc | 173.8 | 190.1 |
| otra.inner_pm_deg | typical | 61.8 | 63.6 |
| otra.inner_pm_deg | fast_hot | 54.1 | 60.8 |
| dc_v1.nonlin_pct | typical | 0.70 | 0.79 |
| dc_v1.nonlin_pct | fast_hot | 1.28 | 1.39 |
| dc_v1.nonlin_pct | slow_cold_lowrc | 4.37 | 4.58 |
| offset.vos_mv, 3 sigma of 30 | typical | -15.5 to 10.0 | -15.7 to 14.9 |

Extraction costs 7 % of bandwidth at typical and at fast_hot. The input resistance rises by 9 to 13 %, almost all of it from wiring coupling onto the error amplifier nodes (note OTRA layout: input resistance after extraction). The nonlinearity at slow_cold_lowrc is unmet on the schematic already, where the bias block sets the triode headroom. The offset is mean plus and minus 3 sigma. The extracted draw puts a mismatch on every finger, so its samples differ from the schematic's, and its worst side (15.7 mV) sits just past the 15 mV design target, inside the 20 mV limit.

With the otra extracted, the system testbench gives demod_mv 76.9 and flag_errors 0 at typical, and the power testbench gives wake_vo_us 0.99 at slow_cold and 0.85 at slow_cold_lowrc.

## Simulation time

The extracted otra holds one device for each transistor finger, and the transient testbenches slow down with their number. A first cut with two fingers to a unit gave 183 devices, and the system testbench took 251 s at typical. With the wider single-finger units there are 122, and it takes 181 s (109 s with the otra on its schematic). A plain ngspice run of the first cut's system deck with and without the otra's wiring capacitors took 198 and 183 s, so the device count and not the capacitors sets this time. At typical with `-j 2`, dc_v1 takes 17 s, offset with 30 samples 20 s, otra 8 s and bw 5 s, and `make layout` takes 24 s for the three drawn cells.
