# Comparator testbench table

The datasheet's hysteresis plot needs the comparator testbench's waveforms. Adding a .control block with `run`
and `wrdata` to the deck left the `.meas ... param=` lines that form hyst_mv, trip_up_mv and trip_dn_mv without
a value, while the `find ... when` measures still worked, and the hysteresis row failed as not measured.
Differences of those measures in the .control block failed too, because .meas results are not vectors there.

The trip points now come from the table in scripts/measure.py (comparator), which reads DEMOD and VTH where
FLAG_RAW crosses half supply, rising and then falling, after 100 us. The figures at typical are the same as
before (hyst_mv 25.674).
