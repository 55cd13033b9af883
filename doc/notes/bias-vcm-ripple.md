# Bias: VCM ripple

The system testbench at typical gave 5.8 mV peak to peak on VCM with the electrode on. VCM was a 22.5 kohm resistor leg with the 5 pF user load, about 13 kohm at 2 MHz.

A scratch deck with the core's bodies split onto separate ammeters showed where the current comes from. At slow_cold_lowrc the wells of M5 and M6, whose drains carry VO, inject 1.8 uA peak to peak into VCM, and M1 to M4 return about 0.7 uA of it. The gates of M5 and M6 add a smaller share through VC1, VC2 and the replica. Decoupling VC1 and VC2 therefore cannot help, and a passive capacitor large enough (about 32 pF) settles too slowly after PD falls.

VCM is now driven by an nfet source follower (MVF) whose gate is a 1:4 replica (MVR) on 10 uA times 45 kohm, so VCM keeps its old level. With 30 uA in the follower the short deck gave 0.79 mV at slow_cold_lowrc and 0.76 mV at fast_hot, too close to the 1 mV limit. Doubling the follower's width changed this by 3 %, because it already runs near weak inversion, so the current was raised to 40 uA instead. The short deck now gives 0.59 mV at the worst corner.

## Stability figure with no user capacitor

The follower's local loop is read as T = H / (1 - H) from its gate, with 5 pF and with no user capacitor. At the crossings ff and sf at -10 C the loop with no user capacitor never fell to unity below 10 GHz: the gate-source capacitance carries VG to VCM, so |T| levels off near 1.05 with a phase near -20 deg, and the unity-gain measure found nothing, which voided the whole bias run there. The bias testbench now takes that case from the least distance of T to -1 over the sweep, min |1 + T| = 2 sin(PM / 2) at a crossover, which bounds the phase margin from below wherever a crossover exists. It reads 149 deg at typical and 180 deg (no approach to -1) at those crossings. The 5 pF case keeps its crossover and reads 103 to 104 deg.
