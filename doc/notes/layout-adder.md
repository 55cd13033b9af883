# Adder layout

The adder is drawn by layout/adder.tcl with the kit's pfet_01v8 and nfet_01v8 generators. The device sizes are variables at the top of the script, and the positions follow from them, so the current sources can be resized without redrawing by hand.

![adder](../layout-adder.png)

The view is rendered from build/layout/adder.gds with `$PYTHON_EXE layout/render.py GDS PNG`.

## Floor plan

- The five current sources sit in one row in a VDD n-well, in the order MSP1 MSN1 MBIAS MSN2 MSP2, so that the GP and GN sources share a centroid with the diode. The drains face the centre.
- All source gates are IBIAS. Both pad rows are joined by met1 bars, and the lower bar takes the MBIAS drain and the MPUB pull-up.
- VDD, GP and GN run on met2 over the row. n-tap rows above and below the sources tie the well to VDD, the upper one by met2 and the lower one by met3.
- The sources are W = 40 L = 1 since the bias change raised VC. A 40 um diffusion reaches beyond the 15 um latch-up distance (LU.3) of the tap rows above and below it, so an n-tap column stands at each end of the row as well.
- Each follower (eight 10 um fingers, L = 0.5) sits in the guard ring that the generator draws in its own n-well. The ring is tied by met1 and via1 to the source bus, so the body is GP or GN. The drains go to VSS on met3.
- The PD inverter (MINVP, MINVN) and the IBIAS pull-up MPUB sit below the sources, the GP and GN pull-downs (MPDP, MPDN) below the followers. One met1 bar carries PD to all four gates. The pull-down drains reach GP and GN along the rings' met1.
- A p-tap row at the bottom is VSS.

## Ports

| Port | Layer |
|---|---|
| CARP, CARN | met1, above each follower |
| GP, GN | met2 |
| IBIAS | met1, lower gate bar |
| PD | met1 |
| VDD | met1, upper n-tap row |
| VSS | met1, p-tap row |

## Sign-off

`make layout` draws the cell and runs `signoff run -j 2 signoff/adder.toml`, which ends SIGNOFF PASS.

| Check | Result |
|---|---|
| drc | no violation (KLayout deck and Magic full rules) |
| lvs | 12 devices and 8 ports match (the eight fingers of each follower merge) |
| pex | 199 fF of capacitance |
| area | 1659 um² |
| follower_bandwidth (adder_bw.bw_mhz) | 92.2 to 107.3 MHz over typical, slow_cold and fast_hot, limit 40 MHz |

Its testbench (benches/adder_bw.sp) drives CARP through 1 kohm at 0.3 V with 10 uA sunk from IBIAS, and loads GP and GN with two W=4 L=6 lvt gates and 15 fF each.

The table below was taken with the W = 16 sources, before the bias change. With W = 40 the extracted figures are 92.2 to 107.3 MHz (`make layout`).

| adder_bw.bw_mhz | typical | slow_cold | fast_hot |
|---|---|---|---|
| schematic | 115.1 | 125.4 | 107.1 |
| extracted | 106.6 | 116.4 | 99.0 |

Each follower's n-well lands on its own source, as intended: GP and GN each carry about 21 fF to VSS and 6 fF to VDD, 36 fF in all. IBIAS has 17 fF, mostly the gate bars over the VDD well.

## Block testbench

benches/adder.sp read MSP1, MSN1 and MFP by their schematic names, which extraction renumbers. It now reads Vdsat and Vt from replica devices that copy the ports' voltages, as dc_v1 does. With the W = 16 sources and `signoff sim signoff/empiq.toml adder --corner CORNER -j 2` (adder extracted, bias on its schematic):

| Figure | typical | slow_hot | fast_hot |
|---|---|---|---|
| gain | 0.991 | 0.987 | 0.991 |
| bw_mhz | 108.4 (116.4 on the schematic) | 95.6 | 101.1 |
| gp_err_mv | 1.56 | 1.12 | 3.43 |
| src_margin_mv | 292 | 92 | 459 |
| ipd_na | 0.35 | 0.47 | 25.2 |

The macro figures with the extracted adder are in the core's layout note.
