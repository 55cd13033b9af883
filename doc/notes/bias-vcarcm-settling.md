# Bias: VCARCM settled too slowly

The first schematic took VCARCM straight from the drain of the follower replica MFR, which hung from VC. In the bias testbench at typical, VCARCM reached 1 % of its final value 1.71 us after PD fell, against 1 us.

The 5 pF on VCARCM is charged through MFR from VC, and VC is a ladder tap with about 42 kohm to VCM behind it. The tail time constant was therefore 5 pF times (1/gm of MFR plus 42 kohm), about 0.28 us, and VCM settled late too because the same charge was taken from the ladder.

We added a unity-gain pfet-input buffer between the replica (now VCARREP, loaded by gates only) and VCARCM, with a 10 uA tail. To stay within 60 uA, the separate 10 uA VCM leg was dropped and the VCM resistor halved to 22.5 kohm, so the ladder and VTH legs set VCM together. With the buffer, the same testbench gives 0.73 us at typical and 0.78 us at slow_cold, and the buffer has 82 degrees of phase margin.
