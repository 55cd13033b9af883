# OTRA: INP mirror area and bandwidth

## What failed

The pfet_01v8_lvt mirror on the INP side (MPMP1, MPMP2) dominated the offset, so it was first enlarged from 8/1 to 16/4 and then 20/5. Both sizes met the offset target, but the bw testbench (benches/bw.sp, schematic) dropped from 11.6 MHz to 5.4 MHz at fast_hot with 16/4 and to 4.4 MHz with 20/5. At typical it fell from 13.9 MHz to about 7 MHz.

The mirror gate capacitance sets a pole in the INP current path only. For a fixed gm, the current offset falls with the square root of the gate area while the pole falls with the area itself. The Vsg headroom at slow_cold (DP must stay about 0.15 V above INP) leaves no room for a lower gm/Id.

## Fix

The mirror is 14/3.5. The bw testbench gives 8.2 MHz at typical and at least 6.2 MHz at every corner, while the mirror pair still contributes 2.3 mV each to the 4.4 mV sigma of vo. The loop phase margin stays above 69 deg at every corner.

The 14/3.5 mirror was later replaced by a degenerated 50/1.2 mirror (otra-core.md), which gives 12.0 MHz at typical and 8.5 MHz at fast_hot with 10.2 mV of offset.
