# Comparator power-down leakage at fast_hot

The comparator testbench at fast_hot drew 51 nA with PD high, against a budget of 20 nA. An operating point in power-down showed that nearly all of it came from the two pfet_01v8 devices of the output and PDB inverters (W 1, L 0.15), each off with 1.9 V across it and leaking about 27 nA.

Both pfets are now pfet_01v8_hvt at the same size, as in the standard cells. The power-down current at fast_hot fell to 1.3 nA, and to 2.5 nA after the loads were widened.
