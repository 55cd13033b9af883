# Bias: ladder current 3 % low

After the VCM leg was dropped, the bias testbench at typical gave VC2 - VC1 = 242 mV and VCM = 0.441 V. The pfet master ran at Vds = Vsg = 1.13 V, while the ladder feed sat at 0.45 V, and the L=1 copies gave about 2 % less current.

Longer pfets would have cut the error but roughly quadrupled the gate capacitance on PB and slowed wake-up. Instead a 60 kohm res_high_po (RPB) was placed between the master drain and its gate, so the master runs at about 0.45 V like the ladder feed. VC2 - VC1 rose to 246.6 mV and VCM to 0.450 V at typical.
