# Macro top layout

layout/empiq.tcl draws the whole macro from the seven drawn leaf cells, the four boundary cells and the sequencer's routed GDS from the stock flow. It places no device and routes nothing by search. Every coordinate follows from the cells' bounding boxes and pin pads, which layout/pins.py reads from each cell's GDS into a small Tcl file at build time. The script holds the macro's own tables (tracks, rows, the nets of each instance's pins, the pin sides) and sources layout/macro.tcl, which draws any such top. layout/empiq_iq.tcl draws the I/Q pair with the same body.

![macro](../layout-empiq.png)

The view is rendered from build/layout/empiq.gds with `$PYTHON_EXE layout/render.py GDS PNG 900`. It shows the device layers and met1 to met3. The met4 stubs and the ring's sides are not drawn in it.

## Floor plan

- Two rows of cells face one horizontal routing channel. The lower row holds the carrier switch, the adder, the core and the OTRA, with their top edges on one line. The upper row holds the bias cell, the low-pass, the comparator, the boundary cells and the sequencer, mirrored so that their pads face down.
- The channel holds one met3 track for each net (31 signal tracks at a 1.2 um pitch) and a 2 um VSS track at its bottom and VDD track at its top. Every pin reaches its track by a vertical met4 stub. The script records each stub and stops with an error if two stubs of different nets come closer than the met4 rules allow, so a placement change cannot short two nets silently.
- The carrier lines (CARP, CARN, CARP_SW, CARN_SW and the switch gates) take the lowest tracks, next to the switch and the adder. VO and DEMOD take the highest, so that the bias and supply tracks lie between them and the carrier lines. The low-pass stands above the OTRA, at the far end of the channel from the switch.
- Pads of the drawn leaf cells sit on their channel side. Pins inside the core, the adder and the OTRA are reached by a via stack at a point chosen on the pin's own track or bar, clear of the cell's other metal. They leave the OTRA and the adder on met4 and the core on met3, because the core has met4 shields over its quad.
- The far-side VSS pads of the switch, the low-pass and the comparator go straight to the ring on met3.
- The supplies form a ring, VSS inside and VDD outside, 3 um wide, with met4 sides and met3 top and bottom. The channel's supply tracks end on the ring's sides through via arrays. The sequencer's met5 straps run out to the ring's right side.
- The boundary cells (the two polarity inverters, the FLAG_RAW buffer and the FLAG buffer) stand each between two tap cells on shared rails, with gaps for the pin jogs.

## Size and pins

The macro measures 429.7 um by 527.4 um (226,644 um²). Coordinates below are from its lower-left corner. Every pin is labelled on metal at the macro's edge.

| Pin | Edge | Layer | Height from the bottom (um) |
|---|---|---|---|
| VSS | left | met3, 2 um | 222.75 |
| CARP | left | met3 | 225.95 |
| CARN | left | met3 | 227.15 |
| V1P | left | met3 | 235.55 |
| V1N | left | met3 | 236.75 |
| VCM | left | met3 | 243.95 |
| IREF | left | met3 | 247.55 |
| VCARCM | left | met3 | 248.75 |
| VDD | left | met4 ring side, 3 um | whole height |
| PD | right | met3 | 242.75 |
| CPOL | right | met3 | 252.35 |
| CLK | right | met3 | 253.55 |
| FLAG | right | met3 | 258.35 |
| DEMOD | right | met3 | 261.95 |

## Sequencer

The sequencer's GDS is the stock flow's, with its pins constrained to the bottom edge of its 70 um die at least 5 um apart (flow/io.tcl). The macro reads it, standard cells included, without change. Its routed netlist, with clock-tree, hold and input buffers (102 cells), is the sequencer in the macro's LVS netlist and in the power testbench.

## Sign-off

signoff/empiq_macro.toml is a configuration of kind analog for the macro alone. Its LVS netlist, build/lvs/empiq.spice, is made by the build from the leaf netlists, netlist/demod.spice, netlist/empiq.spice and the routed sequencer, without the benches' wire loads.

| Check | Result |
|---|---|
| drc | no violation (KLayout deck and Magic full rules) |
| lvs | 1431 devices and 14 ports match |
| pex | 7326 fF of capacitance |
| macro_bandwidth (bw_macro.bw_mhz, typical) | 10.02 MHz, against 8 MHz |
| rebuilt | netlist/wire_loads.spice equals the one built from this extraction |

The row runs the AC bench on the extracted macro with the sequencer on its transistors. CLK stands low and PD is released, and the polarity output is started at 0 by a nodeset. The bench prints the output's level (7.6 nV) and CPOL_N (1.8 V), so a sequencer that settled in the other state would show. A transient of the whole extracted macro is not run in CI, because the sequencer on transistors needs a 0.5 ns step to count correctly.

## Wire loads

The benches simulate the leaf cells from their own extractions, so the wiring between them is added as a load. scripts/wire_loads.py takes each net's capacitance in the macro's extraction, subtracts what the extractions of the drawn cells on that net already hold, and writes netlist/wire_loads.spice as three subcircuits, one for each level of the hierarchy (demod, channel, empiq). netlist/demod.spice and netlist/empiq.spice instantiate them, and the LVS netlist leaves those lines out. The kit cells and the routed sequencer keep their share, because the benches simulate them without wires.

`make wire-loads` writes the committed copy from a fresh build, and the macro configuration's rebuilt check fails when the two differ. The I/Q pair takes the single channel's loads for each channel and twice the bias lines' loads, since it is not drawn.

| Net | Estimate before (fF) | From the extraction (fF) |
|---|---|---|
| VC1 | 20 | 20.9 |
| VC2 | 20 | 16.4 |
| VCM | 40 | 42.3 |
| VTH | 30 | 36.2 |
| INP, INN | 10, 10 | 23.3, 31.7 |
| VO | 20 | 36.8 |
| DEMOD | 20 | 38.5 |
| GP, GN | 15, 15 | 16.3, 16.3 |
| CPOL_N, CPOL_P | 5, 5 | 47.1, 44.4 |
| sequencer's polarity output, flag_raw_digital, flag_digital | 10, 10, 10 | 14.2, 13.0, 13.2 |

Nets that carried no estimate before (PD, IREF, VCARCM, the bias currents, the carrier and electrode pins and FLAG) now carry their extracted loads too. CPOL_N and CPOL_P include the kit inverters' own wiring, since the benches simulate those cells without it. CLK and CPOL are left out: they feed only the sequencer, which the benches run as a Verilog view, and their loads cost time without acting on any block (sequencer-bridge-threshold.md).

INP and INN differ by 8 fF because INN's track runs from the core to the far side of the OTRA.

## I/Q pair

layout/empiq_iq.tcl draws one bias cell and two channels of the same cells, with the two channels' polarity inverters as boundary cells and no sequencer. Its configuration, signoff/empiq_iq_macro.toml, runs DRC, LVS of the flattened pair against build/lvs/demod_iq.spice and extraction, and holds each channel's bandwidth at typical (bw_iq_macro drives both carriers in one AC run).

| Check | Result |
|---|---|
| drc | no violation (KLayout deck and Magic full rules) |
| lvs | 333 devices and 18 ports match |
| pex | 11653 fF of capacitance |
| size | 581.0 um by 541.8 um (314,765 um²) |
| iq_macro_bandwidth_i, iq_macro_bandwidth_q (typical) | 10.18 and 10.21 MHz, against 8 MHz |

The I/Q benches in the main configuration still take the single macro's loads (each channel its own, the bias lines twice), not loads written from the pair's extraction.

## Failures met

- Magic's full rules flagged licon.8a ten times in clkdlybuf4s15_1, read from the flow's GDS, and the GDS of clkdlybuf4s25_1 has L = 0.25 where its SPICE model has 0.15, so LVS failed on it. The flow now leaves out the clkdlybuf4s cells (flow/config.mk), and buffers its inputs with buf_1.
- Read through Magic's own views of the standard cells, the sequencer came out with one nsdm.1 spacing error, because Magic redraws the implants where cells abut. Read from the kit's GDS instead, it had nsdm, hvtp and licon errors where the kit's cells meet the flow's copies of them. The macro now reads the flow's GDS unchanged (`gds readonly`), and the boundary cells take the flow's copy of the library.
- The flow writes its pins on the pin purpose alone, so the macro draws met2 over each pin before carrying it out.
- The OTRA's tracks are 0.5 um apart, and a via2 drawn with the kit's procedure widens met2 across the track, 0.12 um from the next one. The top's via2 keeps its met2 enclosure along the track.
- The routed netlist lists its ports in alphabetical order. scripts/verilog_to_spice.py takes the order of the RTL's ports as arguments.
