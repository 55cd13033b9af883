# Bias: ladder current 2.7 % high

The first schematic with the ladder hung from VC2 gave VC2 - VC1 = 253.2 mV at typical, and dc_v1 a gain error of -6.5 %. MSINK sat at VC1 (1.2 V) while MREF, its matched partner, sits at its own Vgs (about 0.7 V), and even at L = 8 um the difference in Vds added 2.7 % to the ladder current.

A cascode (MCAS, nfet_01v8 W=10 L=1) now sits between MSINK and VC1. Its gate is the VCM follower's gate VG, which holds MSINK's drain near 0.6 V without another bias leg. VC2 - VC1 is 247.2 mV at typical, and the gain error is -4.4 %.
