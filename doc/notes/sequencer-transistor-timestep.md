# Sequencer on transistors: counter skips states at coarse time steps

The synthesised sequencer was first simulated on the kit cells' transistors alone (1 MHz clock, PD falling
after a power-down pulse). At typical FLAG rose 3 us after FLAG_RAW as expected, but at fast_hot it never rose.

Sampling the counter after each gated clock edge showed it jumping from 15 to 24 and from 31 to 40, so it never
reached the mask count. The gate-level netlist in Icarus with the kit's Verilog models ran the same stimulus
without a miss, and so did ngspice at fast_hot with `reltol=1e-4` and a 0.5 ns maximum step: the counter went
0, 1, ... 32 and held. With either setting alone the count was still wrong. The skips are a time-step artefact of
ngspice's default tolerances on fast edges, not a race in the netlist.

The power testbench runs the sequencer on transistors only for its supply current, with the clock gated during
power-down, and none of its figures depend on the count. It keeps the default tolerances to stay within its
run time. The flag sequence is checked in the system testbench, where the sequencer runs as its RTL under
d_cosim. A transistor-level run of the whole mask, if it is ever needed, must use the tighter settings above.
