# OTRA error amplifier: long input devices

## What failed

To cut their offset, the error amplifier input devices (MNAP, MNAN and the replica MNAR) were first taken from 16/2 to 40/4. In benches/otra.sp at typical on the schematic, the inner loop crossed at 27 MHz with 41 deg of phase margin. At 80/4 the margin fell to 31 deg, and a larger CGP that brought the crossing down would have pushed the input resistance at 2 MHz towards its limit.

The longer devices add gate capacitance on INP and slow the follower pole of MNCP, which sits a few times above the inner crossing.

## Fix

The input devices are 60/3. With CGP and CGN at 18 x 18 the inner loop crosses at 19 MHz with 62 deg at typical and stays above 53 deg at every corner. Devices at 40/2 kept the margin as well, but at 1.5x the sigma Vt.
