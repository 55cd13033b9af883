# Core layout

The core is drawn by layout/core.tcl with the kit's nfet_01v8_lvt generator. Every device of the schematic (W = 4, L = 6) is two units of W = 2 in parallel, so that M1 to M4 can sit in a common-centroid row and the merged sizes still match the schematic in LVS. All units, including the dummies, are the same cell.

![core](../layout-core.png)

The view is rendered from build/layout/core.gds with `$PYTHON_EXE layout/render.py GDS PNG`.

## Floor plan

- The quad row is D 1 2 3 4 4 3 2 1 D. The right half mirrors the left one, including which strip goes to V1P or V1N and which to INP or INN.
- The feedback row above it is D 5 6 MD MD 6 5 D, so M5 and M6 share a centroid with the quad.
- The end dummies have source, drain and gate shorted to VCM by one met1 plate. LVS drops them, but the extracted netlist keeps them as off devices on VCM.
- V1P, INP, INN and V1N run on met2 over the quad row in that order. In the feedback row OUT runs between INP and INN, so it couples to both alike. INP and INN join the two rows with met3 links at both ends, placed so that the two nets have the same length.
- GP and GN are met1 bars above and below the quad, VC1 and VC2 above and below the feedback row. The input dummy MD is gated by VSS through met2 to the substrate tap.
- Three p-tap rows inside the well (below, between and above the rows) are the body, VCM. The dummies' plates tie them together.

## Isolated p-well

The whole array sits in one p-well over a deep n-well. The kit's deep n-well procedure draws the n-well ring and its n-tap, which is tied by met1 along the lower side to the VDD port. The core therefore has a VDD port after VCM, and every instance of the core (the demod netlist, the loop and otra testbenches) connects it. The otra testbench ties it to the bias block's supply, so that its supply current stays the OTRA's alone.

With the ring on VDD the deep n-well does not extract as a floating node. The p-well to deep n-well capacitance (113 fF) lands between VCM and VDD, and the deep n-well to substrate capacitance (142 fF) between VDD and VSS. VCM sees it through the bias ladder and its 5 pF load.

A p-tap strip outside the deep n-well is the VSS port.

## Ports

| Port | Layer | Net in the demod netlist |
|---|---|---|
| V1P, V1N | met2 | electrode inputs |
| GP, GN | met1 | adder outputs |
| VC1, VC2 | met1 | bias taps |
| INP, INN | met2 | OTRA inputs |
| OUT | met2 | VO |
| VCM | met1 | p-well body |
| VDD | met1 | n-well ring over the deep n-well |
| VSS | met1 | substrate tap, gate of MD |

## Sign-off

`make layout` draws the cell and runs `signoff run -j 2 signoff/core.toml`, which ends SIGNOFF PASS.

| Check | Result |
|---|---|
| drc | no violation (KLayout deck and Magic full rules) |
| lvs | 7 devices and 12 ports match |
| pex | 380 fF of capacitance, 255 fF of it the two deep n-well junctions |
| area | 1184 um² (74.4 x 15.9 um) |
| feedback_gm (core.gdiff_us) | 44.7 uS at typical, limit 40 to 48 uS |

The row is held at typical only. The process corners give 53.8 uS (slow_cold) and 36.7 uS (fast_hot). Its testbench (benches/core.sp) holds INP and INN at VCM, sets VC2 - VC1 to 0.25 V and steps OUT by 20 mV.

Extracted wiring capacitance on the signal nets, each net's sum over all its couplings:

| Net | fF |
|---|---|
| INP | 35.1 |
| INN | 33.9 |
| GP | 22.3 |
| GN | 20.3 |
| OUT | 11.2 |
| V1P, V1N | 13.1, 13.3 |

INP and INN couple to each other by 10.8 fF. INP carries 0.9 fF more to VSS than INN, from the MD gate wire that rises past the INP bus.

## Macro figures

The figures below were taken before the bias block was rebuilt (ladder hung from VC2, VCM follower, VTH divider). The figures of the final circuit, with core, adder and otra extracted, are in the README's results.

The macro testbenches were run with `signoff sim signoff/empiq.toml BENCH --corner CORNER -j 2`, which simulates the extracted core and adder with the other blocks on their schematics, and with `--schematic` added for the schematic column.

| Figure | Corner | Schematic | Core and adder extracted |
|---|---|---|---|
| bw.bw_mhz | typical | 11.97 | 11.68 |
| bw.bw_mhz | slow_hot | 8.45 | 8.27 |
| dc_v1.nonlin_pct | typical | 0.62 | 0.77 |
| dc_v1.nonlin_pct | slow_cold | 0.50 | 0.77 |
| dc_v1.nonlin_pct | fast_hot | 1.35 | 1.36 |
| dc_v1.nonlin_pct | slow_cold_lowrc | 3.87 | 4.56 |
| dc_v1.headroom_mv | typical | 81.4 | 81.0 |
| dc_v1.headroom_mv | slow_cold | 62.6 | 61.8 |
| dc_v1.headroom_mv | slow_cold_lowrc | 10.8 | 9.1 |
| loop.pm_deg | typical | 72.5 | 73.4 |
| loop.ugf_mhz | typical | 11.37 | 11.07 |
| system.demod_mv | typical | 76.38 | 76.47 |

Extraction costs 2.4 % of bandwidth at typical and 2.2 % at slow_hot, far inside the 30 % that the budget leaves.

The linearity is worse because of the split units, not the wiring. A scratch schematic with every device as two W = 2 instances gives 0.69 % at typical and at slow_cold, about half of the change. The rest comes from the extracted device lines, which carry no nrd and nrs. At slow_cold_lowrc, where the row is already unmet, the split adds 0.7 % and takes 1.7 mV of headroom. Note that the headroom replicas in dc_v1 are still W = 4 devices.
