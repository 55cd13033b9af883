# CI time with every cell drawn

With all seven leaf cells extracted, the first whole `make test` in the work tree took 49.7 minutes (its spec
part 2600 s, four scratch runs beside it), and the first `.ci/run` on a clean clone took 24 minutes. The issue
allows 20 minutes on 8 cores.

## Cause

Magic writes each finger of a transistor as a device of its own. The drawn otra holds 112 transistor fingers
against 43 devices in its schematic, the bias 95, and every bench evaluates each of them at each time point. In a
60 us window of the system testbench at typical (ngspice `rusage`, one thread), 75 % of the time went into
loading the devices. The system and polarity_flag testbenches took 430 to 490 s a run with eight runs side by
side, and together with power they were 75 % of the CPU time.

Tried on that window and on whole runs of the system testbench at typical:

| Change | Time points | Analysis time | demod_mv, flag_errors |
|---|---|---|---|
| none (fingers as Magic writes them) | 4444 | 40.9 s | 75.3912 mV, 0 (whole run) |
| fingers merged into one device with m | 4433 | 23.9 s | 75.3912 mV, 0 (whole run) |
| KLU solver, whole run | 77380 | 628 s against 684 s | 75.3912 mV, 0 |
| maximum step 50 ns for 20 ns, whole run | 62125 | 598 s against 684 s | 75.6843 mV: changes the figure, not taken |
| CLK as a behavioural square wave, whole run, merged | 60525 against 77204 | 223 s against 257 s | 0 wrong FLAG samples |
| device bypass (`bypass=1`) with KLU | 4527 | 18.0 s against 26.0 s | moves VO by 0.16 mV at 60 us: not taken |

## Fix

- The benches simulate each drawn transistor cell (all but the lpf) from Magic's extraction with the fingers of
  one transistor merged into one device with m = mult = N (scripts/merge_fingers.py, `make drawn`). signoff
  takes them through each cell's `extracted` key, matches them against the schematic (netgen: "Circuits match
  uniquely" for all six) and checks their capacitance against Magic's. The capacitors are Magic's, unchanged.
- ngspice's KLU solver in the decks of the transient testbenches (system, polarity_flag, pd_from_zero, power,
  iq). Set for every run through the configuration, it broke the model bench, whose noise run ngspice refuses
  under KLU ("Noise simulation is not (yet) supported with 'option KLU'"), and the clean-clone run failed
  model_agreement, lpf_corner, lpf_corner_typical and fault_circuit_model.
- In the system, polarity_flag and pd_from_zero testbenches CLK is a behavioural square wave. It feeds only the
  sequencer view's input bridge, and its pulse source set two breakpoints a clock, after each of which the step
  starts small again.
- The project rows of the longest testbenches come first, so their runs start at once. CI builds with
  `make -j 4 build drawn macro-views`, with the stock flow kept serial (a parent make's -j broke its step order:
  "No rule to make target 2_1_floorplan.sdc"), and `make test` runs the main sign-off beside the unit tests
  and the cells' and tops' own sign-offs. Before that the layout stage took 6 of the 16.8 minutes of a
  clean-clone run.

The clean-clone time after the fix is in the README.
