# Comparator layout

The comparator is drawn by layout/comparator.tcl with the kit's generators, in the manner of the OTRA. Every device is a unit instance in one of four rows. Each row carries its own horizontal met2 tracks (gate tracks above the devices, source and drain tracks over the strips) and a tap strip below. The tracks of a net are joined by a vertical met3 spine in one of two side channels, LEFT and INP on the left and RIGHT and INN on the right. The device sizes are variables at the top of the script.

![comparator](../layout-comparator.png)

The view is rendered from build/layout/comparator.gds with `$PYTHON_EXE layout/render.py GDS PNG 900`.

## Floor plan

From top to bottom:

| Row | Devices | Units |
|---|---|---|
| 1 | MP12, MP0, MP1, MP6, MP8, MP9, MP7, MP13, MP10, MP11 | MP0 as 2 x 5/2, MP8 and MP9 as 2 x 8/2 lvt, switches 0.5/0.15, inverter pfets 1/0.15 hvt |
| 2 | MP2, MP3, MP4, MP5 and two dummies | D 2 3 4 5 5 4 3 2 D, pfet_01v8_lvt 8/2 (MP2, MP3, dummies) and 11.5/2 (MP4, MP5) |
| 3 | MN2, MN3 and two dummies | D 2 3 3 2 D, nfet_01v8_lvt 8/2 |
| 4 | MN8, MN0, MN1, MN9, MN4, MN5, MN6, MN7 | MN0 4/4, MN1 8/4, MN4 and MN5 1/2, switches and inverter nfets 0.5/0.15 |

- Rows 1 and 2 share one n-well at VDD, with an n-tap strip below each row. Rows 3 and 4 have p-tap strips at VSS below them.
- Small single-finger units bring their strips out sideways to a met1 column, which turns up to the track or down to the tap. The column sits 0.6 um beyond the gate edge, so it also clears the strips of the L = 2 units (MP1, MN4, MN5).
- The right half of rows 2 and 3 is the mirror image of the left half, strips included.
- The row 1 tracks are ordered so that LEFT and RIGHT each run between static nets (VDD, PDB, IBIAS, PD). The STAGE2 spine is kept away from the RIGHT spine for the same reason.

## Matching

- MN2 and MN3 are each two W = 8 units in the order A B B A, with an nfet_01v8_lvt dummy of the same size at each end of the row.
- MP2, MP3, MP4 and MP5 are each two units, nested about the row centre as D 2 3 4 5 5 4 3 2 D, so all four devices share one centroid. The cross pair (MP4, MP5) forms the inner A B B A, and the diodes sit beside it in the same order.
- The dummies have source, drain and gate on the body net (VDD for the pfets, VSS for the nfets). LVS drops them, and the extracted netlist keeps them as off devices.
- LVS merges the parallel units and compares the sums with the schematic (W = 16, 16 and 23). The extracted netlist keeps every unit as its own device, so each unit gets its own mismatch draw.

## Ports

Every port has a met2 pad on the bounding box. The signal pads and VDD come up from the top end of their spines on a met2 stem. Each pad is 0.8 um high, and its spine and via2 end 1.2 um below it, so the cell has no met3 within 1 um of any pad. The cell has no met4 or met5.

| Port | Layer | Edge | Pad centre x (um, cell centre 0) | Pad size (um) |
|---|---|---|---|---|
| PD | met2 | top | -25.6 | 0.6 x 0.8 |
| IBIAS | met2 | top | -23.2 | 0.6 x 0.8 |
| INP | met2 | top | -20.8 | 0.6 x 0.8 |
| INN | met2 | top | 20.8 | 0.6 x 0.8 |
| OUT | met2 | top | 23.2 | 0.6 x 0.8 |
| VDD | met2 | top | 25.6 | 2.0 x 0.8 |
| VSS | met2 | bottom | 0.0 | 3.0 x 0.8, on the lower p-tap strip |

The signal pads are 2.4 um apart, centre to centre, along the top edge. Each port is labelled once, on its pad. The bounding box is -27.5 to 26.7 um in x and -54.5 to 2.9 um in y.

## Sign-off

`signoff run -j 1 signoff/comparator.toml` ends SIGNOFF PASS.

| Check | Result |
|---|---|
| drc | no violation (KLayout deck and Magic full rules) |
| lvs | 24 devices and 7 ports match |
| pex | 403.5 fF of wiring capacitance, 183.8 fF of it between VDD and VSS |
| area | 3108 um² (54.2 x 57.4 um) |
| hysteresis_block (comparator_block.hyst_mv) | 24.3 to 26.1 mV over typical, slow_cold and fast_hot, limit 15 to 35 mV |

Extracted wiring capacitance on the signal nets, each net's sum over all its couplings:

| Net | fF | Net | fF |
|---|---|---|---|
| LEFT | 53.9 | RIGHT | 49.4 |
| INP | 14.4 | INN | 12.9 |
| TAIL | 16.4 | VBN | 30.4 |
| MIRROR | 26.3 | STAGE2 | 24.1 |
| OUT | 14.7 | PDB | 24.9 |
| IBIAS | 11.7 | PD | 21.2 |

The ideal wire loads (C1 to C8, 2 to 5 fF) are removed from xschem/comparator.sch. No device size or nf changed on the sheet.

## Block testbench

benches/comparator_block.sp holds INN at 0.75 V and ramps INP through 10 kohm from 0.70 V to 0.80 V and back at 0.4 mV/us. It sinks 10 uA from IBIAS, holds PD low and loads OUT with a sky130_fd_sc_hd__buf_2. The trips are read at INP where OUT crosses half supply.

| hyst_mv | typical | slow_cold | fast_hot |
|---|---|---|---|
| schematic | 25.90 | 24.40 | 24.26 |
| extracted | 26.10 | 24.92 | 24.33 |

The extracted figures are from the sign-off run above, and the schematic ones from `signoff sim signoff/comparator.toml comparator_block --corner C -j 1 --schematic`. The trips stay symmetric about INN within 0.1 mV in both views.

## Macro testbench

The comparator testbench of the macro (benches/comparator.sp, locked row hysteresis, 15 to 35 mV) was run with `signoff sim signoff/empiq.toml comparator --corner typical -j 1 --samples 0`.

| View of the comparator | hyst_mv | trip_up_mv | trip_dn_mv |
|---|---|---|---|
| schematic with the wire loads (before this change, other drawn cells extracted) | 25.67 | 12.49 | -12.63 |
| schematic, all cells (`--schematic`) | 25.78 | 12.47 | -12.80 |
| extracted, with its [[cell]] entry in signoff/empiq.toml | 25.96 | 12.31 | -12.87 |

With the comparator extracted, signoff still prints "met on the schematic", because the bias, lpf and carrier switch cells are not drawn yet.

The other corners with the comparator extracted (same command, `--corner C`) give 24.71 mV (slow_cold), 24.89 mV (slow_cold_lowrc), 28.31 mV (slow_hot) and 24.07 mV (fast_hot).

With 30 mismatch samples at typical (`--samples 30`, row hysteresis_mismatch) the hysteresis lies between 22.98 and 30.82 mV (sigma 2.01 mV) with the comparator extracted, and between 22.56 and 29.22 mV (sigma 1.51 mV) with `--schematic`. Both meet 15 to 35 mV. The extracted view has each unit as its own instance with its own draw, where the schematic has one draw per device. We have not found the cause of the wider spread. The kit's vth0 mismatch scales as 1/sqrt(W L), so two units should spread like one device, and 30 samples give sigma only to about 13%.

## Planted fault

tests/faults/comparator_cross_pair_width.patch now sets W = 32 for MP4 and MP5 on the sheet and `cross_w 32` in layout/comparator.tcl, so the layout and the schematic still agree. The fault needs the build line `make netlists build/layout/comparator.gds`. In a scratch copy of the worktree with the patch applied (`patch -p1`) and that build run, the cell passed DRC and LVS (24 devices and 7 ports match). Its block row failed at 51.3 to 53.8 mV, and the macro comparator testbench with the extracted cell gave 53.6 (typical), 51.2 (slow_cold), 51.3 (slow_cold_lowrc), 58.7 (slow_hot) and 51.7 mV (fast_hot), all above 35 mV.

## Failures on the way

- First run: LVS found IBIAS shorted to VDD, and Magic found 50 met1.2 spacing errors in rows 1 and 4. The OTRA's side column for small units sat 0.8 um from the unit centre, which lies inside the strips of an L = 2 device (MP1, MN4, MN5), so the column joined source, drain and gate pad. The column now sits at the larger of 0.8 um and L/2 + 0.6 um, and the unit is widened to match.

## Not run

- Mismatch samples of the block testbench (the macro row hysteresis_mismatch was run, see above).
- The slow_hot and slow_cold_lowrc corners on the block testbench, since its configuration holds the three corners of the other drawn cells.
- Parasitic resistance (`parasitics = "rc"`). The cell is signed off with capacitance only.
