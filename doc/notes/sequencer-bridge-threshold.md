# Sequencer view: one clock edge counted twice

With the drawn macro's wire loads in place, the first full run failed four rows that read FLAG: flag (2 wrong samples at typical), flag_square (1 at fast_hot), flag_polarity (1 at typical) and flag_pd_from_zero (3 at typical). In the system testbench at typical, FLAG rose 21 clocks after the second wake-up, although the mask holds it low for 34.

## Cause

The sequencer runs as its Verilog view under d_cosim, behind an adc_bridge with two thresholds, 0.45 and 0.55 of VDD. Between them the bridge gives an unknown. The wire loads put about 20 fF on CLK, behind the bench's 100 ohm, so a time point can now land inside a clock edge. The view then sees 0 to x and x to 1, which Verilog counts as two rising edges, and the mask ran out early. Without the capacitor the pin followed the source's ramp between breakpoints, and no time point fell inside the edge.

## Fix

- The input bridge has one threshold at half of VDD (netlist/wake_sequencer_cosim.spice), so an input is always 0 or 1 and each edge is counted once. A short deck with a 10 ns ramp showed no unknown output and the crossing at 0.9 V.
- CLK and CPOL feed only the sequencer, which the benches run as a Verilog view, so their wire capacitance loads only the bench's source. It is left out of the benches' loads. With it, the 2 ps RC at the clock bridge's input took the system testbench from about 41 s to 53 s for 100 us of a run (four runs side by side, CPU time).

After the fix, pd_from_zero at typical gave 0 wrong samples (`signoff sim signoff/empiq.toml pd_from_zero --corner typical -j 1`), and the full run is in the README.
