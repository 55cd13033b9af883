# Sequencer views at power-up

An integrator who holds PD high from time zero, with no edge, must get a cleared sequencer from whichever Verilog view of it runs under d_cosim. The RTL does not give one. Its clears are written as `posedge pd`, and the Icarus shim puts the inputs' first values before the RTL's processes wait on them, so a PD that is high from the start is never seen as an edge. The registers stay unknown after PD falls. The mask counter then never reaches its count, so the flag register never takes a known value and FLAG never rises.

We ran benches/pd_from_zero.sp at typical with each view (PD high from 0 to 10 us, the electrode off throughout, 1 MHz clock):

| View | Sequencer output after the mask | FLAG | Wrong or unknown samples |
|---|---|---|---|
| RTL (build/rtl/wake_sequencer.vvp) | stays at 0 V, because an unknown register never changes and so never reaches the output bridge | stays low with the electrode off | 3 of 9 |
| gate netlist on the kit's cell models (build/rtl/wake_sequencer_gates.vvp) | rises 34.25 us after PD falls | rises with it | 0 of 9 |

The RTL run was made from a scratch copy of the deck with the RTL's vvp, outside the project. The kit's flip-flop models clear at the level of RESET_B, so the gate netlist is cleared by a PD that never moves.

We kept the RTL as it is, because a level-sensitive clear in synthesisable RTL would mean instantiating the kit's flip-flops by hand. Instead:

- `make build` compiles both views, and benches/pd_from_zero.sp runs the gate netlist, with row flag_pd_from_zero (0 wrong or unknown samples at typical).
- The system, polarity_flag and power testbenches keep their PD edge 0.2 us after time zero, as a power-on reset gives, and the system and polarity testbenches keep the RTL.
- The datasheet states what each view needs at power-up.
