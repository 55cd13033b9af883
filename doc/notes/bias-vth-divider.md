# VTH that followed the resistors

The system testbench with 8 mismatch samples at slow_hot, run as a crossing (`make crossings`), gave 0 to 3 wrong FLAG samples. In the worst sample the electrode-off DEMOD settled at VCM + 0.36 V, and FLAG rose 101 us after the electrode came off, just after the sample at 98 us. VTH was then VCM + 0.35 V there.

The cause is the VTH leg. It was a 30 kohm res_high_po leg fed with a mirrored 10 uA, so VTH - VCM followed the resistors: highest at slow_hot, where the electrode-off DEMOD is lowest, and lowest at slow_cold_lowrc, where the in-range DEMOD is highest (182 mV with in-phase square waves). Both trips had about 30 mV of room.

A leg of 27 kohm (VCM + 0.27 V) was tried first. It left the same sample failing (2 wrong samples), because the threshold still rose with the resistors.

VTH is now the tap of a divider from VC2 to VCM, 4/15 of the replica's Vgs, 259 to 275 mV over the five corners. The same 8 samples at slow_hot give no wrong FLAG sample, and every trip has at least 65 mV to the DEMOD that it must clear. The divider's 1.9 uA comes from MPL, which was widened to 32 uA, and MPT was removed.
