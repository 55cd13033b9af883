# Comparator hysteresis below the cross-pair ratio

The first schematic used pfet_01v8 loads at L 1 with a cross-pair ratio of 1.5, and the comparator testbench at typical gave 17.7 mV of hysteresis instead of the expected 27 mV. Changing the loads to pfet_01v8_lvt at L 1, with the input pair at L 2, dropped it to 12.3 mV.

A DC sweep in both directions showed the cause. Just before the flip the off-side cross device (MP4) has only 0.2 to 0.3 V across it while the diode it copies has 0.55 V. At L 1 it is then in triode or deep in channel-length modulation, so it delivers 1.15 to 1.2 times the diode current instead of 1.5, and the stage flips early.

We moved the loads to L 2 and W 8, later W 16 for matching (weak inversion, lower Vdsat and less output conductance). The effective ratio now follows the drawn ratio, and the hysteresis is 24 to 28 mV over the four corners with a drawn ratio of 1.44.
