# Carrier switch layout

The carrier switch is drawn by layout/carrier_switch.tcl with the kit's nfet_01v8 generator. Each of the four switches is one generator instance of four 5 um fingers at L = 0.15, as in the schematic, so LVS compares W = 20 nf = 4 directly. All signal pins leave on met2 pads on the top edge, and VSS is a met2 strap along the bottom edge.

![carrier_switch](../layout-carrier_switch.png)

The view is rendered from build/layout/carrier_switch.gds with `$PYTHON_EXE layout/render.py GDS PNG 900`.

## Floor plan

- One row, D MSP MXP MXN MSN D. The right half is the mirror image of the left one, so MSN is the image of MSP and MXN the image of MXP, strips, vias and wires included.
- The end dummies (nf = 1, same W and L) sit at the same diffusion gap (1.5 um) as the switches, so every switch has a diffusion on both sides. Their strips and gate are tied to VSS by one met1 plate down to the tap, and LVS drops them.
- The sources are the outer and middle strips, the drains the other two, as in the schematic's junction areas. CARP and CARN share one met2 track height over the left and right pairs. CARP_SW and CARN_SW run on two tracks below it, each from its straight device to its crossed device, so the two output tracks are translated copies of each other and cross the same strips.
- At L = 0.15 the generator contacts the fingers at the top and the bottom in turn (see Failures below). Each switch therefore has a met1 gate bar on both sides, joined by a met1 ear in the gap on its outer side.
- The gate bars rise to two met2 tracks above the row, CPOL_P (MXP, MXN) and CPOL_N (MSP, MSN). CARP and CARN rise on met1 in the gaps beside the ears of MXP and MXN. The outputs rise side by side in the centre gap and turn out to their pads.
- A p-tap strip below the row is the body. It is joined by met1 and via1 to the VSS strap.

The straight and crossed paths extract alike. The coupling of each carrier pin to the output it reaches is 3.94 fF (CARP to CARP_SW) and 3.89 fF (CARN to CARN_SW) for the straight pair, 3.34 fF (CARP to CARN_SW) and 3.37 fF (CARN to CARP_SW) for the crossed pair. CARP_SW carries 9.83 fF in all and CARN_SW 9.86 fF. The CARN_SW riser is 0.8 um longer than the CARP_SW riser, because it starts on the lower track, and this is the only difference between the two output wires.

## Ports

| Port | Layer | Edge | Pad centre x (um) |
|---|---|---|---|
| CPOL_N | met2 | top | -6.365 |
| CARP | met2 | top | -4.06 |
| CARP_SW | met2 | top | -1.0 |
| CARN_SW | met2 | top | 1.0 |
| CARN | met2 | top | 4.06 |
| CPOL_P | met2 | top | 6.365 |
| VSS | met2 strap, 18.3 x 0.8 um | bottom | whole width |

Every signal pad is 0.6 x 1.0 um with its outer side on the top edge of the bounding box, and the pads are at least 2 um apart. The cell has no met3, met4 or met5.

## Sign-off

`signoff run -j 1 signoff/carrier_switch.toml` ends SIGNOFF PASS.

| Check | Result |
|---|---|
| drc | no violation (KLayout deck and Magic full rules) |
| lvs | 4 devices and 7 ports match (the two dummies dropped as shorted) |
| pex | 32.1 fF of wiring capacitance |
| area | 189 um² (18.8 x 10.1 um) |
| switch_on_resistance (carrier_switch_ron.ron_ohm) | 74.1 to 129.4 ohm over typical, slow_cold and fast_hot, limit 300 ohm |

Its testbench (benches/carrier_switch_ron.sp) holds the carrier pins at 0.62 and 0.52 V with ideal sources, drives CPOL_N and CPOL_P from two sky130_fd_sc_hd__inv_1 on VDD, and pushes +-10 uA into CARP_SW and CARN_SW. Each path's resistance is the change in its output over 20 uA. The sweep runs in both polarities and with the two pin levels swapped, so every path is read at 0.62 V and at 0.52 V, and ron_ohm is the highest of the eight.

| ron_ohm (carrier_switch_ron) | typical | slow_cold | fast_hot | slow_hot |
|---|---|---|---|---|
| schematic | 89.3 | 135.1 | 81.3 | 146.5 |
| extracted | 82.4 | 129.4 | 74.1 | 140.7 |

The commands were `signoff sim signoff/carrier_switch.toml carrier_switch_ron --corner C -j 1`, with `--schematic` for the first line. The slow_hot column came from a scratch copy of the configuration with that corner added, since the configuration holds the three corners of the other drawn cells. The straight and crossed paths agree to better than 0.02 % in every run.

The extracted resistance is lower than the schematic's by about 7 ohm at every corner. Magic writes no nrd and nrs on the device lines, while the sheet gives each switch nrd = nrs = 0.29 / W. A scratch schematic with nrd and nrs removed gives 82.404 ohm at typical, the extracted value to the last digit.

## Macro figures

`signoff sim signoff/empiq.toml BENCH --corner typical -j 1`, with core, adder and otra extracted in both columns. The first column was run before the carrier switch and the lpf got their [[cell]] entries, the second after.

| Figure | Switch and lpf on schematics | Switch and lpf extracted |
|---|---|---|
| carrier_switch.ron_ohm | 66.57 | 59.65 |
| carrier_switch.ron_mismatch_pct | 8.8e-11 | 5.1e-10 |
| carrier_switch.pole_mhz | 735.7 | 673.4 |
| polarity.chopped_full_mv (--samples 0) | 77.09 | 77.03 |
| polarity.gain_match_pct (--samples 0) | 0.167 | 0.076 |

At slow_hot the macro testbench gives ron_ohm 142.4 ohm and pole_mhz 645.7 with the switch extracted, against 148.2 ohm and 739.5 MHz with `--schematic` (every cell on its schematic). The pole falls by the switch's wiring and its real junctions, and stays far above the 100 MHz floor.

## Planted fault

tests/faults/switch_gate_label.patch now ties the gate of MSN to CPOL_P in the sheet and in the layout script (the gate stub of MSN stops on the CPOL_P track). Its build line must be `make netlists build/layout/carrier_switch.gds`. In a scratch copy of the project it applied with `patch -p1`, LVS matched (4 devices, 7 ports), DRC passed, and the polarity testbench with the switch extracted gave chopped_full_mv 32.8 mV at typical (row chopped_function, 60 to 100 mV) and gain_match_pct 95 %. The block row also fails, at 1.9 to 2.4 Mohm.

## Failures met

- The first LVS run found 8 switch devices for 4, and the testbench stopped on a singular matrix at a gate node. At L = 0.15 with nf > 1 the generator has no room for a contact on every finger end, so it contacts the fingers at the top and the bottom in turn, whatever topc and botc say. The bottom bar was joined to nothing, and half of the fingers had floating gates. Each switch now has an ear that joins its two bars.
- DRC met1.2 (0.135 um against 0.14) between the via1 of an outer strip and a riser. The via's met1 is 0.36 um wide, wider than the 0.23 um strip, and the gap was sized to the strip. The diffusion gap went from 1.34 to 1.5 um.
- The first testbench lost its figures, since each `dc` opens a new plot and vectors made by `let` in the previous plot are not visible from the next one. The figures of the first three sweeps are now read back through their plot names.

## Not run

- Mismatch of the drawn switch (`--samples`) and the macro testbenches at corners other than typical, except the carrier_switch testbench at slow_hot.
- No transient of the switch alone. Charge injection at a polarity change is covered only by the polarity and polarity_flag testbenches, which read settled figures.
- Wire resistance (parasitics = "rc").
