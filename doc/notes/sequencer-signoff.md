# Sequencer sign-off

The wake-up sequencer masks FLAG_RAW for a fixed count of clocks after power-down and selects the carrier polarity. PD clears its registers asynchronously, two flip-flops synchronise the release, a counter runs 32 CLK periods, and FLAG_RAW reaches FLAG through its own two-flip-flop synchroniser and the flag register. CPOL passes through a third two-flip-flop synchroniser, whose second stage is the POLARITY output to the carrier switch. CLK reaches every register through the kit's clock gate (sky130_fd_sc_hd__dlclkp_1), which PD closes.

| Port | Direction | Description |
|---|---|---|
| CLK | input | 1 MHz, gated by PD inside the sequencer |
| PD | input | high = power-down, asynchronous clear of every register |
| FLAG_RAW | input | comparator output, asynchronous |
| CPOL | input | high = inverted carrier, asynchronous |
| FLAG | output | electrode-off flag |
| POLARITY | output | synchronised CPOL, drives the carrier switch |

| Register | Bits | Clear (PD) | Purpose |
|---|---|---|---|
| release_sync | 2 | 0 | PD release synchroniser |
| count | 6 | 0 | mask counter, stops at MASK_CYCLES = 32 |
| polarity_sync | 2 | 0 | CPOL synchroniser, bit 1 is POLARITY |
| hold_left | 8 | 0 | hold counter, loaded with HOLD_CYCLES = 128 |
| flag_sync | 2 | 0 | FLAG_RAW synchroniser |
| flag | 1 | 0 | FLAG |

With FLAG_RAW high and CPOL low, FLAG rises at the 35th rising CLK edge after PD falls, and then follows FLAG_RAW two edges after each sample. POLARITY follows CPOL two edges after each change, and since PD clears it the macro always wakes in the normal polarity.

## Hold after a polarity change

DEMOD slews through the 5 kHz low-pass from one sign to the other after the carrier is inverted, and its return from VSS to the comparator's upper trip takes up to 88 us at the slowest filter corner. FLAG is therefore judged only in the normal polarity. The hold counter is loaded with 128 at every edge where POLARITY is high and counts down to zero once it is low. The flag register keeps its value while POLARITY is high or the counter is not zero, and the FLAG_RAW synchroniser keeps sampling throughout.

Counted from the first rising edge after CPOL falls (with CPOL clear of an edge), POLARITY falls at the 2nd edge, the flag register is held up to the 130th, and it takes the synchroniser's sample at the 131st. An electrode that came off while CPOL was high, or during the hold up to the 129th edge, is flagged at the 131st edge, so between 130 and 131 us after CPOL falls at 1 MHz. An electrode that comes back on in that time clears FLAG at the same edge. A CPOL pulse shorter than a clock is lost unless a rising edge falls inside it, and then it gives one clock of POLARITY and a full hold. With CLK stopped, POLARITY and FLAG both hold their levels.

The extra logic doubles the synthesised cell count, from 41 to 83 cells. In a scratch deck outside the project, the synthesised netlist on the kit's transistors drew 21.2 nA at fast_hot in power-down with the clock running, CPOL and FLAG_RAW high (average from 10 to 20 us of a transient), where the previous netlist drew 19.0 nA. The budget is 40 nA. The power testbench itself was not run on the new netlist.

## Benches

We sign the sequencer off with three command benches in signoff/empiq.toml. Each runs once, at the corner typical, because Icarus and the flow's own library corners are what bear on them.

| Bench | Command | Row | Figure | Result |
|---|---|---|---|---|
| sequencer_bench | scripts/sequencer_logic.sh bench | logic_bench | failures | 0 |
| | | logic_bench_checks | checks | 66506 |
| sequencer_reset | scripts/sequencer_logic.sh reset | logic_reset | unknown_outputs | 0 |
| sequencer_flow | flow/run.sh | logic_route | route_violations | 0 |
| | | logic_setup | setup_slack_ns | 796.941 |
| | | logic_hold | hold_slack_ns | 0.089 |

The figures come from these commands, run in the worktree after `make build`:

```
signoff sim signoff/empiq.toml sequencer_bench --corner typical -j 1 --out /work/runs/seq/bench
signoff sim signoff/empiq.toml sequencer_reset --corner typical -j 1 --out /work/runs/seq/reset
signoff sim signoff/empiq.toml sequencer_flow --corner typical -j 1 --out /work/runs/seq/flow
make rtl-test
```

`make rtl-test` reported 23 passed and 0 failed. `make logic` runs the same three scripts outside signoff and fails on any failed check, unknown output, routing violation or negative slack. `signoff run signoff/empiq.toml --only faults` was not run after this change.

## Self-checking bench

tests/rtl/sequencer_bench_tb.sv drives the RTL with the kit's cell models and compares FLAG and POLARITY with a reference model every 263 ns, and also at fixed points of its directed cases. The model is written from the architecture, not from the RTL. It logs every rising CLK edge and every change of PD, FLAG_RAW and CPOL. A rising CLK edge with PD low counts, and PD high clears the count. After the n-th counted edge POLARITY is CPOL as sampled at edge n - 1, and the flag takes FLAG_RAW as sampled at edge n - 2, or low while n is below 35. At an edge where POLARITY was high, and at the first 128 edges after it was last seen high, the flag keeps its value instead. Every strobe also fails on an x or z at either output.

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
- CPOL toggled with the electrode on, where FLAG stays low at every edge of the hold
- the electrode coming off in the inverted polarity, and during the hold at the 60th, 129th and 130th edge after CPOL falls, flagged at the 131st edge (the 132nd for the last)
- the electrode coming back on in the inverted polarity, where FLAG stays high until the 131st edge
- a polarity change with the electrode off and FLAG_RAW low for part of the hold, where FLAG stays high throughout
- CPOL pulses of 5 and 300 ns in the low phase and 300 ns in the high phase, which are lost, and a 400 ns pulse across an edge, which gives one clock of POLARITY and a full hold
- CPOL changing in power-down and held high through a release, where POLARITY is cleared at once and rises two edges into the mask
- CPOL high from the 11th to the 21st edge of the mask, where FLAG rises at the 151st edge instead of the 35th
- CPOL changing with CLK stopped in power-down and while active, low and high, where POLARITY and FLAG freeze together
- CPOL edges 1 ns before, at and 1 ns after a rising edge

A random section (seed 1, 1200 steps) then mixes waits, FLAG_RAW toggles and glitches, PD pulses of 5 to 999 ns, power-downs with and without the clock, clock stops while active, CPOL toggles, CPOL pulses of 1 to 999 ns and of 1 to 200 us, and PD, FLAG_RAW or CPOL edges within 2 ns of a clock edge.

PD, CPOL and CLK are asynchronous. Where PD falls or CPOL moves within 1 ns of a counted edge, the model cannot say which level that edge took, so it keeps one history for each outcome and merges histories that reach the same state. A strobe drops the histories that the outputs contradict and fails only when none is left, so a FLAG from one outcome with a POLARITY from another is a failure. A FLAG_RAW change within 1 ns of an edge is sampled as x and accepted as either level. More than one outcome was left at 143 of the 66506 checks, with at most 4 histories at once. Every other check is exact, and the directed checks around these edges are placed where all outcomes agree.

The planted fault fault_logic (tests/faults/sequencer_mask_short.patch) makes the mask counter compare against MASK_CYCLES - 1, and tests/faults/sequencer_hold_short.patch reloads the hold counter with HOLD_CYCLES - 1. Both apply to the new RTL. Applied to a copy, they gave 102 and 38 failures in `scripts/sequencer_logic.sh bench`. The second patch is not yet listed as a fault in signoff/empiq.toml.

The bench was also run on scratch copies of the RTL, each with one change. These copies are not part of the project.

| Change | Failures |
|---|---|
| HOLD_CYCLES 127 | 38 |
| HOLD_CYCLES 129 | 41 |
| hold counter loaded only when empty, so not reloaded while POLARITY is high | 856 |
| hold counter without the PD clear | 1464 |
| hold counter cleared only on a clock edge | 1464 |
| hold without the POLARITY term | 681 |
| hold only while POLARITY is high | 8304 |
| flag register not held | 12890 |
| POLARITY taken from the first synchroniser stage | 2157 |
| CPOL synchroniser without the PD clear | 5704 |
| CPOL synchroniser cleared only on a clock edge | 5798 |
| MASK_CYCLES 31 | 102 |
| MASK_CYCLES 33 | 100 |
| running taken from the release synchroniser's first stage | 102 |
| flag register fed from the first synchroniser stage | 781 |
| flag register cleared only on a clock edge | 636 |
| counter cleared only on a clock edge | 17419 |
| no mask on the flag register | 13121 |
| flag synchroniser without the PD clear | 0 |
| clock gate enable tied high | 0 |

The last two do not show at the outputs. The mask holds FLAG low for 35 edges after every release, and the flag synchroniser is full of new samples long before that, so its clear makes no difference at the port. A clock gate that never closes changes only the power-down current. Neither is covered by these benches.

## Reset test

tests/rtl/sequencer_reset_tb.sv runs once on the RTL and once on the gate netlist from `make build/rtl/wake_sequencer_netlist.v`, both with the kit's cell models. PD, CLK and CPOL are undriven at time zero and every register starts unknown. PD then rises, as a power-on reset drives it, because the RTL's clear acts on the edge of PD (the design review, case 22). CPOL is driven high during that first power-down. The test releases PD with FLAG_RAW and CPOL high, lowers CPOL, pulses PD for 300 ns with the clock stopped low and then high while CPOL changes, and powers down with the clock stopped and CPOL rising. FLAG and POLARITY are sampled every 97 ns from the first assertion of PD, and each sample in which either reads x or z counts. Both runs took 6412 samples with none unknown.

A clear taken only on a clock edge gave 55 unknown samples on the RTL for the flag register and 65 for the CPOL synchroniser. The same change to the hold counter gave none, because an unknown count makes the RTL's `if` take its else branch and the flag register keeps its cleared level. The bench catches that change.

## Stock flow

flow/run.sh removes build/flow and runs the stock OpenROAD-flow-scripts flow on sky130hd with flow/config.mk and flow/constraint.sdc, with NUM_CORES from nproc, at most 2. The run takes about a minute and a half.

| Setting | Value |
|---|---|
| Clock | CLK, 1000 ns, 0.25 ns uncertainty |
| FLAG, POLARITY | output delay 200 ns, 20 fF load |
| PD, FLAG_RAW, CPOL | false paths, asynchronous |
| Die, core | 70 x 70 um, 55.2 x 54.4 um |
| CORNERS | slow (ss_100C_1v60), fast (ff_n40C_1v95) |
| HOLD_SLACK_MARGIN | 0.1 ns |
| Front end | read_slang |

The two kit libraries bracket the product's range of 1.7 to 1.9 V and -10 to 70 C. The stock grid's met4 and met5 straps sit on a 27 um pitch, so the core is larger than the 83 cells need (1185 um2 placed, 39 % utilisation).

After the flow, the script reads the detailed router's violation count (its log and 5_route_drc.rpt) and runs check_antennas on 6_final.odb in OpenROAD. It also fails unless exactly one sky130_fd_sc_hd__dlclkp_1 remains in the routed design. OpenSTA then times 6_final.v with 6_final.spef against each library alone, with set_timing_derate -early 0.95 and -late 1.05, and the worst of the two corners is printed. Only the clock gate's enable and the first stages of the FLAG_RAW and CPOL synchronisers may be left unconstrained, and any other unconstrained endpoint stops the script, as does a missing report or a number it cannot read.

| Corner | Setup slack (ns) | Hold slack (ns) |
|---|---|---|
| ss_100C_1v60 | 796.941 | 0.799 |
| ff_n40C_1v95 | 798.749 | 0.089 |

The routed netlist (6_final.v) holds 102 cells, among them 21 flip-flops, the clock gate, 3 clock buffers and 9 hold buffers inserted after the clock tree. The worst setup path ends at the POLARITY port. The worst hold path is bit 0 of the hold counter feeding itself at the fast corner, where most of the requirement is the clock uncertainty.

We did not apply two of the flow traps that the sign-off tool lists. The npc.2 padding around conb_1 matters for a DRC deck on the GDS, which this flow does not run, and the post-tree timing repair for port budgets matters where sign-off times the ports against the tree, which it does not do here. The flow's `make lvs` is not run.
