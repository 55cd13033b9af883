# Sequencer sign-off

The wake-up sequencer masks FLAG_RAW for a fixed count of clocks after power-down. PD clears its registers asynchronously, two flip-flops synchronise the release, a counter runs 32 CLK periods, and FLAG_RAW reaches FLAG through its own two-flip-flop synchroniser and the flag register. CLK reaches the registers through the kit's clock gate (sky130_fd_sc_hd__dlclkp_1), which PD closes. With FLAG_RAW high, FLAG therefore rises at the 35th rising CLK edge after PD falls, and then follows FLAG_RAW two edges after each sample.

We sign it off with three command benches in signoff/empiq.toml. Each runs once, at the corner typical, because Icarus and the flow's own library corners are what bear on them.

| Bench | Command | Row | Figure | Result |
|---|---|---|---|---|
| sequencer_bench | scripts/sequencer_logic.sh bench | logic_bench | failures | 0 |
| | | logic_bench_checks | checks | 32005 |
| sequencer_reset | scripts/sequencer_logic.sh reset | logic_reset | unknown_outputs | 0 |
| sequencer_flow | flow/run.sh | logic_route | route_violations | 0 |
| | | logic_setup | setup_slack_ns | 797.610 |
| | | logic_hold | hold_slack_ns | 0.079 |

The figures come from these commands, run in the worktree after `make build`:

```
signoff sim signoff/empiq.toml sequencer_bench --corner typical -j 2
signoff sim signoff/empiq.toml sequencer_reset --corner typical -j 2
signoff sim signoff/empiq.toml sequencer_flow --corner typical -j 2
signoff run signoff/empiq.toml --only faults -j 2
```

`make logic` runs the same three scripts outside signoff and fails on any failed check, unknown output, routing violation or negative slack. `make rtl-test` still runs the short RTL run.

## Self-checking bench

tests/rtl/sequencer_bench_tb.sv drives the RTL with the kit's cell models and compares FLAG with a reference model every 263 ns, and also at fixed points of its directed cases. The model is written from the architecture, not from the RTL. It logs every rising CLK edge and every change of PD and FLAG_RAW. A rising CLK edge with PD low counts, PD high clears the count, and after the n-th counted edge FLAG is FLAG_RAW as sampled at edge n - 2, or low while n is below 35. Every strobe also fails on an x or z at FLAG.

The directed cases cover:

- power-up and a wake-up with the electrode off (FLAG low at each of the first 34 edges, high from the 35th)
- a wake-up with the electrode on, and FLAG_RAW rising after the mask
- FLAG_RAW glitches of 5 and 50 ns between edges, which never reach FLAG, and a pulse across one edge, which gives one cycle of FLAG
- PD pulses of 5, 300 and 400 ns with the clock running, in either clock phase and across a rising edge
- PD during the mask, which restarts it
- CLK stopped low and high in power-down, including a release with the clock stopped, where the mask counts from the clock's restart
- CLK stopped low and high while active, with FLAG_RAW changing, where FLAG holds until the clock restarts
- a 300 ns PD pulse with the clock stopped while active
- PD release and FLAG_RAW edges 1 ns before, at and 1 ns after a rising edge

A random section (seed 1, 800 steps) then mixes waits, FLAG_RAW toggles and glitches, PD pulses of 5 to 999 ns, power-downs with and without the clock, clock stops while active, and PD or FLAG_RAW edges within 2 ns of a clock edge.

PD and CLK are asynchronous. Where PD falls or FLAG_RAW moves within 1 ns of a counted edge, the model cannot say whether that edge took the new level, so it keeps both outcomes and accepts either level only at the checks where they differ. That applied to 132 of the 32005 checks. Every other check is exact, and the directed checks around these edges are placed where both outcomes agree.

Before the fault entry was chosen, the bench was run by hand on scratch copies of the RTL with single changes. These copies are not part of the project.

| Change | Failures |
|---|---|
| MASK_CYCLES 31 | 161 |
| MASK_CYCLES 33 | 216 |
| running taken from the release synchroniser's first stage | 161 |
| flag register fed from the first synchroniser stage | 185 |
| flag register cleared only on a clock edge | 840 |
| counter cleared only on a clock edge | 9928 |
| no mask on the flag register | 9478 |
| flag synchroniser without the PD clear | 0 |
| clock gate enable tied high | 0 |

The last two do not show at FLAG. The mask holds FLAG low for 35 edges after every release, and the flag synchroniser is full of new samples long before that, so its clear makes no difference at the port. A clock gate that never closes changes only the power-down current. Neither is covered by these benches.

The planted fault fault_logic (tests/faults/sequencer_mask_short.patch) makes the mask counter compare against MASK_CYCLES - 1. `signoff run signoff/empiq.toml --only faults -j 2` reported it caught by spec:logic_bench with 161 failures.

## Reset test

tests/rtl/sequencer_reset_tb.sv runs once on the RTL and once on the gate netlist from `make build/rtl/wake_sequencer_netlist.v`, both with the kit's cell models. PD and CLK are undriven at time zero and every register starts unknown. PD then rises, as a power-on reset drives it, because the RTL's clear acts on the edge of PD (the design review, case 22). The test holds PD with the clock running, releases it with FLAG_RAW high, pulses PD for 300 ns with the clock stopped low and then high, and powers down with the clock stopped. FLAG is sampled every 97 ns from the first assertion of PD, and each sample that reads x or z counts. Both runs took 2010 samples with none unknown.

Changing the flag register or the counter to a clear taken only on a clock edge gave 55 and 1588 unknown samples on the RTL.

## Stock flow

flow/run.sh removes build/flow and runs the stock OpenROAD-flow-scripts flow on sky130hd with flow/config.mk and flow/constraint.sdc, with NUM_CORES from nproc, at most 2. The run takes about a minute.

| Setting | Value |
|---|---|
| Clock | CLK, 1000 ns, 0.25 ns uncertainty |
| FLAG | output delay 200 ns, 20 fF load |
| PD, FLAG_RAW | false paths, asynchronous |
| Die, core | 70 x 70 um, 55.2 x 54.4 um |
| CORNERS | slow (ss_100C_1v60), fast (ff_n40C_1v95) |
| HOLD_SLACK_MARGIN | 0.1 ns |
| Front end | read_slang |

The two kit libraries bracket the product's range of 1.7 to 1.9 V and -10 to 70 C. The stock grid's met4 and met5 straps sit on a 27 um pitch, so the core is larger than the 41 cells need.

After the flow, the script reads the detailed router's violation count (its log and 5_route_drc.rpt) and runs check_antennas on 6_final.odb in OpenROAD. It also fails unless exactly one sky130_fd_sc_hd__dlclkp_1 remains in the routed design. OpenSTA then times 6_final.v with 6_final.spef against each library alone, with set_timing_derate -early 0.95 and -late 1.05, and the worst of the two corners is printed. Only the clock gate's enable and the first stage of the FLAG_RAW synchroniser may be left unconstrained, and any other unconstrained endpoint stops the script, as does a missing report or a number it cannot read.

| Corner | Setup slack (ns) | Hold slack (ns) |
|---|---|---|
| ss_100C_1v60 | 797.610 | 0.790 |
| ff_n40C_1v95 | 799.025 | 0.079 |

The flow inserted 5 hold buffers after the clock tree. The worst hold path is the counter's bit 1 feeding itself at the fast corner, where most of the requirement is the clock uncertainty.

We did not apply two of the flow traps that the sign-off tool lists. The npc.2 padding around conb_1 matters for a DRC deck on the GDS, which this flow does not run, and the post-tree timing repair for port budgets matters where sign-off times the ports against the tree, which it does not do here. The flow's `make lvs` is not run.
