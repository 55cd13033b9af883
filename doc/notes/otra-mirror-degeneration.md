# OTRA: degenerated INP mirror, first cut

## What failed

We first degenerated the INP mirror with short devices in the common n-well at VDD. MPMP1 and MPMP2 were pfet_01v8_lvt from 22/0.8 to 40/0.6 over res_high_po 2/60 to 2/90, and MPO was widened to 54/2 to bring Z level with DP. The bw testbench gave 10.5 to 12.7 MHz at typical and 8.4 to 9.2 MHz at fast_hot, and the offset testbench gave 9.3 to 12.6 mV. The dc_v1 testbench failed in two ways.

- At typical, 40/0.6 over 2/80 gave nonlin_pct 1.74 and gain_err_pct -6.7 (0.37 and -1.3 with the 14/3.5 mirror). The small-signal gain of a degenerated mirror is still gm/(gm + gds), and the loop amplifies its error because the feedback is the small difference of the M5 and M6 conductances. At L = 0.6 um the intrinsic gain is too low.
- At slow_cold, 40/0.8 and 40/1 over 2/80 gave nonlin_pct 20 and 22. The resistor drop is largest there (high sheet resistance, cold), and with the source 0.3 V below the n-well the body effect added about 70 mV to Vt. At v1 = -100 mV the INP current is highest, DP fell to the INP level (0.48 V) and MNCP left saturation. With 2/90 the operating point itself failed (DP 0.54 V, bw 4.6 MHz).
- At fast_hot nonlin_pct also grew with the resistor, to 2.9 with 2/80.

## Fix

- Each mirror device sits in its own n-well tied to its source, which removes the body effect.
- The devices are 50/1.2, at gm/Id about 12, for a higher intrinsic gain.
- The resistors are 2/50 (about 8.3 kohm). At slow_cold with v1 = -100 mV, DP now stays at 0.59 V against 0.56 V with the 14/3.5 mirror.
- MPO is 64/2. With the n-well at the source DP sits higher, and with MPO at 40/2 or 54/2 the mean offset moved to -2 to -6 mV (15.0 mV as mean plus 3 sigma for 50/0.6 over 2/70).

The failing runs were dc_v1 and bw at typical, slow_cold and fast_hot and offset at typical with 30 samples, all on the schematic. The final figures are in otra-core.md.
