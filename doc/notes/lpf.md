# Low-pass filter

The lpf is a single RC section between VO (IN) and DEMOD (OUT). The resistor is 16 series segments of res_high_po (W 0.69 um, L 208 um, about 98.6 kohm each, 1.58 Mohm in all), and the capacitor is 11 plates of cap_mim_m3_1 (30 x 30 um, 1.82 pF each, 20 pF in all). The 0.69 um width keeps the poly CD error small against the 0.35 um option, and 208 um segments fold into a compact serpentine. The plates take about 9900 um² of MIM.

DEMOD has no DC load, so the filter sets no DC error. The distributed capacitance of the resistor to the substrate adds a little to the time constant, and the segment length was trimmed on the testbench to bring it to 31.8 us.

## Results

Schematic, lpf testbench (benches/lpf.sp), 200 mV step from 0.45 V with the comparator input as load. tau_us is the time to 63.2 % of the step.

| Corner | tau_us |
|---|---|
| typical | 31.9 |
| slow_cold | 39.4 |
| slow_hot | 41.1 |
| fast_hot | 25.0 |

The command is `signoff sim signoff/empiq.toml lpf --corner CORNER`. The 1 pF that DEMOD may carry outside the macro is not in this testbench and adds about 5 % (1.6 us) to the time constant.
