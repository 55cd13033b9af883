# I/Q pair

The I/Q pair (netlist/empiq_iq.spice) holds two channels on one bias cell. Each channel is the `channel` of netlist/demod.spice: adder, core, OTRA, low-pass and comparator. Both share the electrode input V1P/V1N, VCM, VC1, VC2, VTH, VCARCM and PD. The Q channel takes its own carrier pair CARP_Q/CARN_Q, which the bench drives 90 degrees behind the I carrier. Each channel has its own DEMOD and FLAG_RAW.

The bias cell has three more 10 uA sinks on NC (MNOQ, MNAQ and MNCQ), copies of MNO, MNA and MNC, for the second channel's OTRA, adder and comparator. In the single-channel macro they are tied to VSS and carry no current. The bias-line wire loads in the pair are twice the single channel's estimates.

## Bench

benches/iq.sp starts with a PD edge, holds v1 at zero until 12 us, drives v1 = 100 mV in phase with the I carrier until 22.375 us, then in phase with the Q carrier until 32.375 us, all at 1 MHz. Each output is VO - VCM of its channel averaged over the last five carrier periods of its segment, because DEMOD's DC value is VO's mean and the loop settles within a few microseconds. The crosstalk of a channel is the move of its output from its own zero-input level while v1 is in phase with the other carrier. Each channel's CPOL pin is held low.

The testbench first read DEMOD 290 us after each segment start (seven slow_hot filter time constants), 902 us in all, which took about 166 s a corner. It was cut to its present form to keep CI within its time once the polarity testbenches were added. Segments of 30 us gave the same figures to four digits. The mean of VO, which carries the 2 MHz product at up to 80 mV, depends on the time step where DEMOD does not: the Q channel's crosstalk at typical read 1.14 mV at 20 ns, 0.94 mV at 5 ns and 0.90 mV at 2 ns, against 0.87 mV from DEMOD in the long deck. The testbench runs at 2 ns, about 51 s a corner.

## Results

From the short testbench with the carrier switch in each channel (`signoff sim signoff/empiq.toml iq --corner
typical,slow_cold,slow_hot,fast_hot,slow_cold_lowrc`, core, adder and otra extracted, the rest schematics):

| Corner | I in phase (mV) | Q in phase (mV) | I crosstalk (mV) | Q crosstalk (mV) | VCM ripple (mV) | Pair current (uA) |
|---|---|---|---|---|---|---|
| typical | 74.6 | 74.1 | 1.08 | 0.90 | 0.60 | 741 |
| slow_cold | 69.7 | 69.3 | 1.02 | 0.66 | 0.48 | 723 |
| slow_hot | 64.0 | 63.6 | 0.94 | 0.90 | 0.41 | 740 |
| fast_hot | 80.9 | 80.3 | 1.33 | 1.02 | 0.73 | 754 |
| slow_cold_lowrc | 91.5 | 90.8 | 1.34 | 1.06 | 0.62 | 716 |

The long testbench before the switch was added, from the iq bench in `signoff run signoff/empiq.toml -j 6`
(core, adder and otra extracted, bias, lpf and comparator from their schematics):

| Corner | I in phase (mV) | Q in phase (mV) | I crosstalk (mV) | Q crosstalk (mV) | VCM ripple (mV) | Pair current (uA) |
|---|---|---|---|---|---|---|
| typical | 74.6 | 74.1 | 1.07 | 0.82 | 0.60 | 741 |
| slow_cold | 69.6 | 69.2 | 1.05 | 0.57 | 0.49 | 723 |
| slow_hot | 64.0 | 63.6 | 0.99 | 0.81 | 0.41 | 740 |
| fast_hot | 81.0 | 80.3 | 1.31 | 0.95 | 0.73 | 754 |
| slow_cold_lowrc | 91.5 | 90.8 | 1.29 | 0.98 | 0.62 | 716 |

The rows iq_in_phase_i, iq_in_phase_q (60 to 100 mV) and iq_crosstalk_i, iq_crosstalk_q (at most 5 mV) hold at
every corner. The in-phase outputs sit about 1 mV below the single channel's, mostly because the 100 ohm
electrode source now feeds two cores, and the slow_hot margin is 3.6 mV, because the gain follows res_high_po
as in the single channel. The bias bench gives the same figures as before the three sinks were added, and so do
the single-channel rows.

The pair draws about 740 uA at typical, which the specification's active-current limit does not cover, since
that limit is for the single-channel macro.

## Review

The plan was given to a reviewer who had no part in it (design review cases 27 to 29). Its own short runs
found the rows holding at the six crossings too (in phase 69.0 to 89.5 mV, crosstalk at most 1.38 mV), about
0.3 mV of the crosstalk coming from the shared VC1 and VC2, the VCM follower's phase margin at 83 degrees with
the pair against 93 for one channel at fast_hot, and the pair's analog power-down current at 115 nA at
fast_hot. With mismatch at slow_hot, one of six seeds took the Q channel to 58.6 mV, under the 60 mV limit,
through its offset (case 27). That is not a CI row.

## Failures on the way

- The first iq bench switched v1 from the I phase to the Q phase at 602 us, where the I wave is at zero and the
  Q wave at its trough, so v1 stepped by 100 mV in 2 ns. The switch now falls at 602.375 us, where both waves
  are 0.707 of full scale.
- The first iq bench left FLAG_RAW_I and FLAG_RAW_Q without a load. Each now drives a sky130_fd_sc_hd__buf_2,
  the next stage in empiq.
