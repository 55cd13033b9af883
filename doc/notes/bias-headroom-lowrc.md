# Bias: triode headroom lost with the resistors low

At slow_cold_lowrc, dc_v1 gave a headroom of 10.8 mV and a linearity of 3.87 %. VC1 was one replica Vgs above VCM, so M5's overdrive at Vds = 0 stayed near 0.21 V at -10 C whatever the resistors did. With the resistors low, VC2 - VC1 falls to 0.20 V and the full-scale VO rises to 0.20 V, which took M5 to the edge of saturation.

The ladder now hangs from VC2. The replica (MREP) is diode-connected at VC2 and takes 20 uA, and the ladder below it carries the 10 uA of MSINK. M5's headroom is then the replica overdrive minus (VC2 - VC1) minus 0.04 V²/(VC2 - VC1), and the last two terms change by less than 30 mV over the resistor corners. dc_v1 now gives 96.7 mV of headroom and 0.55 % linearity at slow_cold_lowrc, and 72.6 mV and 0.27 % at slow_cold.
