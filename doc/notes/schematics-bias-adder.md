# Bias and adder schematics

The bias and adder sheets in xschem/ are now drawn with wires, in place of the grid of devices joined by net labels that xschem/generate.py wrote from its BIAS and ADDER tables. Every device, size, model, instance name and net is unchanged, and the netlists that `make netlists` writes are equal to the ones from before, device by device.

## Drawing

Both sheets have the VDD rail at the top and VSS at the bottom, and read from the reference side on the left to the outputs on the right.

- The adder has the power-down inverter and MPUB on the left, then the MBIAS diode, then the GP half and the GN half drawn alike. Each half has its two unit sources side by side on the IBIAS gate line, the follower below them with its n-well tied to its source, and its PD pull-down.
- The bias has power down on the left, then the reference and pfet master (MNP, MPB, RPB, MPUPB, MSWREF, MREF; CPB, a wire load, left the sheet when the cell was drawn), the ladder column above MSINK (MPL, RA1 to RB3, MCAS), MREP and the VTH divider in three columns, the VCM driver, the nfet units with the IB_OTRA, IB_ADDER and IB_COMP outputs, the replica current return, and the VCARCM replica and buffer. MREF and MSINK sit side by side, as do MPINP and MPINN (mirrored) and MNMIR and MNOUT.

To spread the VTH divider columns, the right-hand part of the bias sheet was shifted once by a one-off coordinate move, as a selection move in the editor would. The three sinks for a second channel (MNOQ, MNAQ and MNCQ, for the I/Q pair) were added afterwards above the nfet row, on a branch of NC.

PB is drawn as a bus under the pfet row from the master to MPN, and NG and NC as buses along the nfet row. A body tied to its own source is drawn as a short loop to the right of the device. A body at VSS where the source is another net has a stub ending in a VSS label, and each resistor column has a body bus with one VSS label.

Net labels (lab_pin) are used only for ports, supplies and these long runs:

| Net | Labelled at |
|---|---|
| PD | every PD pull-down gate |
| PDB | MSWREF, MPUPB and MPUPIR gates (bias) |
| PB | MPTAIL gate |
| NC | MSF gate and the MNR gate column |
| VG | MCAS gate |
| VC | MPI drain and MFR source |

Every inner net carries its old name on a lab_wire tag placed on one of its wires (for example NSK, RA12, T2 to T15, RV12 to RV56, NS1 to NS3, NI1 to NI3, PIR, TAIL, MIR, VCARREP). The size notes of the tables are kept beside the devices, and the longer comments of the tables are kept as text blocks by the ladder, the VTH divider, the VCM driver and the reference. In the resistor chains and the nfet stacks the repeated "unit" and "series unit" notes are folded into one note per chain, or left out where the note of the first device already says it (MNR1, MNI1).

## Checks

The netlists from before the redraw were kept from `make netlists` on the starting commit. After each sheet, `make netlists` was run again and build/xschem/CELL.spice was compared with the kept copy: continuation lines joined, comment lines dropped, instance lines sorted, and the `.subckt` and `*.PININFO` lines compared as they are. All six cells came out equal (adder 12 device lines, bias 78, and the untouched comparator, core, lpf and otra). Neither netlist has an automatic net name such as net1.

The netlist command of the Makefile was also run by hand with a log file (`-l`). It printed no error for either sheet (no undriven node, no shorted net) and returned 0.

A small script outside the repository read each sheet and listed unconnected pins, wire ends that land on nothing or in the middle of another wire, pins lying inside a wire, overlapping wires, wires across device bodies and wired pieces that carry two names. It found none on the final sheets. Both sheets were rendered (SVG from xschem, converted to PNG) and read for crossings over device bodies and overlapping text.

The benches were run at typical on the starting commit and again after the redraw. The values files are identical.

| Command | Result before and after |
|---|---|
| `signoff sim signoff/empiq.toml bias --corner typical -j 2` | iq_ua 130.29, vcm_v 0.45435, vc_v 1.3401, vc2_v 1.4392, vth_vcm_mv 262.62, vcm_driver_stability 103.8 deg |
| `signoff sim signoff/empiq.toml adder --corner typical -j 2` | gain 0.99082, bw_mhz 102.37, gp_err_mv 0.538, iq_ua 50.139 |
| `signoff sim signoff/adder.toml adder_bw --corner typical -j 2` | bw_mhz 98.809 |
| `signoff run -j 2 signoff/adder.toml` | SIGNOFF PASS, LVS match, adder.area_um2 1659.4 |

## Not checked

- The benches were run at the typical corner only.
- The bias has no layout, so it has no LVS. Its netlist equality is the only connectivity check beyond the bias bench.
- The text placement was judged from the rendered images only, not in the xschem editor at other zoom levels.
