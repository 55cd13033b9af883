# Bias: gain spread with the bench reference

The first 30-sample run of the gain testbench, with IREF taken from the bench reference as in dc_v1, gave a sigma/mean of 2.75 % against 2 %. The bench reference is a W=8 L=2 pfet mirror, and over the same samples its output alone spread by 1.96 %. VC2 - VC1 is IREF times 25 kohm, so that spread goes straight into the gain, and no sizing inside the macro can bring the total under 2 %. Divided by the reference current, the spread of the same samples was 1.5 %.

The gain testbench therefore drives IREF from a plain 10 uA source. The tolerance of the chip's reference belongs to the chip, and the row holds the macro's own mismatch. With that source the 30 samples give 1.16 %, of which VC2 - VC1 contributes 0.65 % (MREF and MSINK at W=20 L=8, and the ladder) and GP - GN 0.76 % (the adder's followers and sources).
