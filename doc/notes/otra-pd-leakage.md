# OTRA power-down leakage at fast_hot

The first cut drew 51 nA at fast_hot with PD high in benches/otra.sp. An operating point with PD high showed two leaks of about 25 nA each. One was the PDB inverter pfet MPI (pfet_01v8 1/0.15, off with 1.9 V across it). The other was the output device MPO (pfet_01v8_lvt 40/1), which leaks into OUT while MNSO holds OUT at VSS.

MPI is now 1/1 and MPO is 40/2. The power-down current at fast_hot is 10.9 nA.
