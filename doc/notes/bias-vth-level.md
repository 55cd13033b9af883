# Bias: VTH below the in-range DEMOD at fast_hot

VTH was taken six units up the VTH leg, at VCM + 0.18 V. At fast_hot (res low) the ladder gives VC2 - VC1 = 0.213 V, and in-phase 100 mV square waves then settle DEMOD at VCM + 188 mV. That is above VTH, so the flag stuck high with a good electrode. The case is from the design review.

We moved VTH to the top of the same ten-unit leg, so it is VCM + 10 uA x 30 kohm. No device changed and the leg current into VCM is the same, so every other tap, the supply current and the wake-up time are unchanged. The bias testbench (`signoff sim signoff/empiq.toml bias --corner CORNER`) gives:

| Figure | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| vth_v | 0.754 | 0.811 | 0.860 | 0.680 |
| VTH - VCM (mV) | 303.8 | 328.5 | 348.3 | 273.6 |
| MPT Vds - Vdsat (mV) | 913 | 766 | 694 | 1075 |
| settle_us | 0.73 | 0.78 | 0.78 | 0.67 |

At fast_hot VTH - VCM is 274 mV against the 188 mV in-range DEMOD, and the electrode-off DEMOD (about VCM + 840 mV at typical) stays far above it. The highest tap is still VC2, 22 mV under VDD - 0.2 V at slow_hot.

The comparator input pair now sits at 0.68 to 0.86 V, inside its 0.55 to 0.95 V range. The comparator testbench was run with INN at each corner's VTH (`signoff sim signoff/empiq.toml comparator --corner CORNER --at vth=VTH`, where the deck's own level is the typical 0.754 V):

| Corner | INN (V) | hyst_mv | trip_up_mv | trip_dn_mv |
|---|---|---|---|---|
| typical | 0.754 | 25.0 | 12.4 | -12.5 |
| slow_cold | 0.811 | 23.6 | 11.6 | -11.7 |
| slow_hot | 0.860 | 27.2 | 13.5 | -13.5 |
| fast_hot | 0.680 | 23.7 | 11.8 | -11.7 |
