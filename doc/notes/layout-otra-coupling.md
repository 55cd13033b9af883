# OTRA layout: input resistance after extraction

## What failed

The first drawn otra ran every track across the whole cell to its spine. The bw testbench gave 9.73 MHz at typical against 13.23 MHz on the schematic, a loss of 26 %. With each track ending at its last via the loss fell to 10 %, but the otra testbench still gave rin_ohm 328.6 at fast_hot (limit 300, 238.5 on the schematic), with the inner loop gain at 2 MHz down from 9.9 to 6.8. All figures are from `signoff sim signoff/empiq.toml BENCH --corner CORNER -j 2`, with `--schematic` for the schematic.

## Cause

We copied the run folder of the otra testbench at fast_hot and ran it with plain ngspice on edited copies of the cells:

| Variant | rin_ohm |
|---|---|
| extracted otra | 328.6 |
| extracted devices, no wiring capacitance | 231.3 |
| schematic with every device split into the drawn fingers | 236.4 |
| extracted, without the 12.8 fF between AR and OUT | 264.3 |
| extracted, without any capacitance on AR | 255.6 |

The fingers therefore change nothing, and the loss comes from wiring. The testbench opens the outer loop, so OUT and Z swing about a thousand times more than INP. The AR and OUT spines ran side by side on met3, and AR was next to OUT on the sink row. A signal coupled onto AR reaches both amplifier outputs through the load mirror, and smaller couplings from OUT, Z and DP onto EN, EP and NB did the same.

## Fix

- The OUT, Z and DP spines moved to the outer part of each channel, next to VSS, VDD or an empty slot, and AR moved away from OUT.
- In each row the tracks were reordered and empty slots added, so that EP, EN, AR and NB no longer run next to OUT, Z or DP. On the resistor row Z is now 2.5 um from EP.
- The switches for DP and Z moved to the side of their spines, and MPO and MNO to the OUT side.

rin_ohm is now 269.9 at fast_hot and 202.5 at typical (183.5 on the schematic).
