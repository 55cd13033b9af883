# Low-pass layout

The lpf is drawn by layout/lpf.tcl with the kit's res_high_po and cap_mim_m3_1 generators. The sixteen resistor segments stand side by side as a serpentine in a substrate ring, and the eleven MIM plates sit in an array to the right of it, with dummies. IN and OUT leave on met2 pads on the top edge at the two ends of the serpentine, and VSS is a met2 strap along the bottom edge.

![lpf](../layout-lpf.png)

The view is rendered from build/layout/lpf.gds with `$PYTHON_EXE layout/render.py GDS PNG 900`. It shows met3 but not met4.

## Floor plan

- XR1 to XR16 (W 0.69, L 208) are vertical, at a 2.09 um pitch, from XR1 on the left to XR16 on the right. Met1 joints at the ends alternate bottom and top, so S1 is at the bottom between XR1 and XR2 and S15 at the bottom between XR15 and XR16.
- IN enters at the top of XR1, on the side away from the capacitors, and OUT leaves at the top of XR16, next to them. The IN wire is a 4 um met2 riser from the end of XR1 to its pad and runs beside no other segment. Extraction gives IN 1.05 fF to VSS and 0.13 fF to the string.
- A p-tap ring at VSS surrounds the serpentine 2 um from the resistor bodies, open at the corners. It lies between the top joints and the top edge, where the routing channel will run, and the joints sit 4.8 um below that edge.
- The MIM array is seven rows of two 30 x 30 um units at a 2 um gap. The top row is a dummy row, between the active plates and the channel above, and the bottom right unit is a dummy that fills the last place. Each dummy's top plate is tied to its own bottom plate by met4, so both plates are at VSS. LVS drops the three as shorted, and the extracted netlist keeps them as VSS to VSS capacitors.
- One met3 plane at VSS covers the whole array and is every unit's bottom plate. The top plates are joined by a met4 header in the gap under the dummy row and a met4 spine down each column. OUT reaches the header from the top of XR16 on met2 outside the ring and a via stack beside the array.
- The met3 plane reaches the VSS strap through met2 stubs only, so that met3 stays more than 1 um from the pad.

The kit's Magic setup also has a res_high_po_0p69 generator, which draws the same shapes as the 0p35 generator with `w 0.69 wmax 0` (compared in a scratch cell). We use the 0p35 one, so that the fault's W = 1.41 goes through the same call. Magic extracts the segments as `sky130_fd_pr__res_high_po_0p69 l=208`, which the kit's models define as res_high_po at W = 0.69, and LVS matches them with the sheet's `sky130_fd_pr__res_high_po W=0.69 L=208`.

## Ports

| Port | Layer | Edge | Pad centre x (um) |
|---|---|---|---|
| IN | met2, 0.6 x 1.0 um | top | 0 (above XR1) |
| OUT | met2, 0.6 x 1.0 um | top | 31.35 (above XR16) |
| VSS | met2 strap, 105.8 x 1.0 um | bottom | whole width |

Met3 and met4 stay at least 1 um from every pad, and nothing is drawn on met5.

## Sign-off

`signoff run -j 1 signoff/lpf.toml` ends SIGNOFF PASS.

| Check | Result |
|---|---|
| drc | no violation (KLayout deck and Magic full rules) |
| lvs | 27 devices and 3 ports match (the three dummy plates dropped as shorted) |
| pex | 949 fF of wiring capacitance, 933 fF of it between OUT and VSS |
| area | 24335 um² (105.8 x 230.1 um) |
| corner (lpf_block.corner_khz) | 3.74 to 5.78 kHz over typical, slow_cold and fast_hot, limit 3.5 to 7 kHz |

Its testbench (benches/lpf_block.sp) drives IN from an ideal source through 1 kohm, for the OTRA's output resistance, with 1 pF on OUT. An AC run gives the -3 dB corner and a 200 mV step from 0.45 V gives the time to 63.2 %. The limits are the project's lpf_corner band, which is the time-constant budget (24.7 to 41.5 us) widened by 10 %.

| lpf_block | typical | slow_cold | fast_hot | slow_hot |
|---|---|---|---|---|
| corner_khz, schematic | 4.788 | 3.894 | 6.068 | 3.738 |
| corner_khz, extracted | 4.584 | 3.745 | 5.779 | 3.595 |
| tau_us, schematic | 33.29 | 40.95 | 26.26 | 42.65 |
| tau_us, extracted | 34.77 | 42.58 | 27.57 | 44.35 |

The commands were `signoff sim signoff/lpf.toml lpf_block --corner C -j 1`, with `--schematic` for the schematic lines. The slow_hot column came from a scratch copy of the configuration with that corner added.

## Extracted plate capacitance

Extraction adds about 4.5 % to the time constant, and almost all of it is one term. Magic counts each unit's met4 top-plate contact as an overlap onto the met3 under it. A single 30 x 30 um unit extracted alone in a scratch cell gave 80 fF from top plate to bottom plate besides the device, so the eleven units account for about 860 fF of the 933 fF on OUT. The capm plate lies between that met4 and the met3 and is tied to the met4, so we read this term as already counted by the MIM model, and the extracted corner as about 4 % pessimistic. The rest, about 75 fF, is the header, the spines and the OUT route.

With this term the lpf testbench of the macro (comparator as load, no 1 pF) gives 42.75 us at slow_hot, 3 % over the 41.5 us budget, against 41.05 us on the schematic. The rows hold the corner to the budget with 10 % margin, and they are met.

## Macro figures

`signoff sim signoff/empiq.toml BENCH --corner C -j 1`, with core, adder and otra extracted in both columns. The schematic column was run before the lpf and the carrier switch got their [[cell]] entries, the extracted column after.

| Figure | Corner | Schematic | Extracted |
|---|---|---|---|
| lpf.tau_us | typical | 31.90 | 33.38 |
| lpf.tau_us | slow_cold | 39.42 | 41.05 |
| lpf.tau_us | slow_hot | 41.05 | 42.75 |
| lpf.tau_us | fast_hot | 25.02 | 26.34 |
| lpf.tau_us | slow_cold_lowrc | 23.28 | 24.50 |
| model.filter_corner_khz | typical | 4.971 | 4.778 |
| model.error_pct | typical | 0.245 | 0.254 |
| model.demod_transistor_mv | typical | 75.48 | 75.47 |

The lpf testbench holds only the lpf and the comparator, so its schematic column is the same with `--schematic`, which was used at the corners other than typical. lpf_corner_typical (4.5 to 5.5 kHz) is met at 4.78 kHz with the lpf extracted. The model testbench took 105 s.

## Planted fault

tests/faults/lpf_segment_width.patch now sets W = 1.41 in the sheet and `res_w 1.41` in the layout script. Its build line must be `make netlists build/layout/lpf.gds`. In a scratch copy of the project it applied with `patch -p1`, DRC passed, LVS matched (Magic extracts res_high_po_1p41), and the lpf testbench gave tau_us 16.44 at typical, a corner of 9.7 kHz. The model testbench in the same copy gave filter_corner_khz 9.40 at typical, outside the 4.5 to 5.5 kHz of lpf_corner_typical. The block row fails at 7.6 to 11.9 kHz.

## Failures met

- The first sign-off stopped in spec with "the deck of bench lpf_block never uses {vdd}". The lpf has no supply, and the row now says so in its reason.
- In a scratch cell, labels placed on the generator's end pads were refused ("no label on a drawn shape of the top cell"), because those pads belong to the subcell. Every label now sits on met2 drawn in the top cell.
- In a scratch copy of the project, the model testbench failed until `make sequencer` had written build/rtl/standard_cells.spice, which its block deck includes. A copy for a fault check needs `make build drawn`, not only the cell's own GDS.

## Not run

- The model testbench at corners other than typical, and mismatch.
- Wire resistance (parasitics = "rc"). The resistor string's own distributed capacitance comes from the model, and its wiring adds 16 fF over the fifteen inner nodes.
- Noise of the drawn string. The model testbench's noise figures moved from 420.5 to 423.3 nV/rtHz at typical with the lpf extracted.
