# Carrier polarity

The macro's output offset (about 16 mV at 3 sigma in the sign-off run) is several times the output of a small electrode signal, so each channel can swap its carrier pair in front of the adder. CPOL is synchronised to CLK by the sequencer and cleared by PD, and the synchronised level drives two sky130_fd_sc_hd__inv_1 in the channel, which give CPOL_N and CPOL_P to the carrier switch. The product changes sign with the carrier and the offset does not, so (DEMOD(CPOL = 0) - DEMOD(CPOL = 1)) / 2 keeps the signal and drops the offset, the quad's v1² term and the adders' DC error.

The I/Q pair takes CPOL_I and CPOL_Q, one for each channel, so the four quadrants 0, 90, 180 and 270 degrees are CPOL_I and CPOL_Q with the I and Q carriers. The pair has no sequencer of its own, so its CPOL pins are logic levels that the integrator synchronises.

## Testbenches

| Testbench | What it runs | Figures |
|---|---|---|
| carrier_switch | the switch on the bias cell and the adder, DC sweeps in each polarity | ron_ohm, pole_mhz |
| polarity | demod at 1 MHz with five 8 us segments: 5 mV in phase at CPOL 0 and 1, 100 mV at CPOL 1 and 0, then v1 at zero | chopped_mv, chopped_full_mv, gain_match_pct |
| polarity_flag | empiq with the sequencer's RTL under d_cosim, 740 us: CPOL high with the electrode on, a 300 ns CPOL pulse across a clock edge, the electrode off while CPOL is high and its return, CPOL high again with the electrode off | flag_errors, polarity_errors |
| pd_from_zero | empiq with the sequencer's gate netlist under d_cosim, PD high from time zero with no edge, electrode off | flag_errors, polarity_errors |

The polarity testbench reads VO - VCM averaged over the last five carrier periods of each segment instead of DEMOD, because DEMOD's DC value is VO's mean and the loop settles within a few microseconds, where DEMOD needs seven filter time constants. Segments of 12 and 24 us at typical, and of 8 and 12 us at slow_hot, gave the same figures to four digits. Each change of v1 and of CPOL falls on a zero crossing of the carrier. A 2 ns time step moved chopped_mv by 0.2 % and chopped_full_mv by 0.3 % from the 20 ns of the testbench, which is well inside every row's margin, so the testbench keeps 20 ns.

The chopped residual is read at v1 = 5 mV and not at v1 = 0, because at v1 = 0 the swap is only a half-period shift of the carrier and both polarities read the same whatever the switch does (design review case 32). The planted fault fault_switch (the gate label of MSN on CPOL_P) gave chopped outputs of 0.3 to 1.5 mV over eight mismatch samples at typical, which fail chopped_function, chopped_small_signal and polarity_gain_match. Its [[fault]] entry reruns chopped_function, the cheapest of the three.

## Results

From `signoff run signoff/empiq.toml` (core, adder and otra extracted, the rest schematics), nominal at each corner:

| Figure | typical | slow_cold | slow_hot | fast_hot | slow_cold_lowrc |
|---|---|---|---|---|---|
| chopped_mv, v1 = 5 mV (mV) | 3.84 | 3.50 | 3.30 | 4.29 | 4.65 |
| chopped_full_mv, v1 = 100 mV (mV) | 77.1 | 70.5 | 66.2 | 85.6 | 93.7 |
| gain_match_pct (%) | 0.17 | 0.36 | 0.45 | 0.39 | 0.27 |
| ron_ohm (ohm) | 66.6 | 71.5 | 148.2 | 72.5 | 61.7 |
| polarity_flag errors | 0 | 0 | 0 | 0 | 0 |

Over 30 mismatch samples at typical, chopped_mv has a mean of 3.85 mV and a sigma of 0.090 mV (3.68 to 4.04 mV), so 3 sigma about the mean is 0.27 mV, against 1 mV and the 0.5 mV aim. In the same samples the uncancelled output at v1 = 0 (zero_mv) has a sigma of 5.3 mV. What remains is the gain spread (gain_mismatch, 1.6 %) on the 3.85 mV signal.

The row chopped_offset holds the sigma of chopped_mv to 0.333 mV. signoff's statistic "3sigma" judges the two values mean - 3 sigma and mean + 3 sigma against the limits, as the offset row does, and for this figure the mean is the 4 mV signal, so a 1 mV limit on it could not be met by any working switch. A sigma of at most a third of 1 mV is the same bound on the spread about the mean.

At the crossings outside CI (`signoff sim crossings/crossings.toml carrier_switch polarity --corner ff_1v7_hot,ff_1v7_cold_lowrc,ff_1v9_cold_lowrc,ss_1v9_cold,sf_1v7_cold,fs_1v7_cold --samples 0`), ron_ohm is 38 to 95 ohm, chopped_full_mv 70.2 to 91.6 mV and gain_match_pct 0.27 to 0.77 %, highest with fast transistors, cold and low passives.

## What chopping cannot remove

An electrode DC offset v1dc times a DC imbalance v2dc of the carrier pair gives a DC product 4 v1dc v2dc / (VC2 - VC1). The switch swaps the imbalance with the carrier, so this term changes sign like the signal and stays in the chopped output. With v1dc = 10 mV and v2dc = 5 mV (single-sided, so 20 mV and 10 mV differential) it is 0.8 mV on paper. The polarity testbench with `--at v1dc=0.01 --at v2dc=0.005 --samples 0` moved chopped_mv by 0.77 mV at typical and by 0.67 to 0.94 mV over the five corners, following the gain.

## FLAG through a polarity change

FLAG holds while the synchronised CPOL is high and for 128 clocks after it returns to 0, so that DEMOD can slew back through the low-pass. In polarity_flag at typical, slow_hot and slow_cold_lowrc (`signoff sim signoff/empiq.toml polarity_flag --corner slow_hot,typical,slow_cold_lowrc`, waveforms read from its table), with the electrode off while inverted, DEMOD - VCM sat at -0.15 to -0.21 V when CPOL returned and passed 0.30 V (near VTH) 15 to 66 us later, 66 us at slow_hot. FLAG rose 130.25 us after CPOL fell in all three, at the 131st rising CLK edge, as the sequencer's testbench also checks. In the second inverted segment, entered with FLAG high, DEMOD - VCM passed 0.30 V again 13 to 59 us after CPOL returned (59 us at slow_hot), so a hold much shorter than 60 clocks would have let FLAG fall there, which is the failure of design review case 30. A polarity change with the electrode off left FLAG high throughout, and the 300 ns CPOL pulse across a clock edge gave one clock of polarity and a full hold with FLAG low.

## Failures on the way

- The first polarity_flag deck placed its short CPOL pulse inside the clock's high phase, where no rising edge samples it, so it tested nothing beyond the synchroniser's blindness. The pulse now spans a rising edge and is caught.
- signoff's "3sigma" statistic on chopped_mv failed at 3.58 to 4.12 mV, the mean signal plus and minus 3 sigma. The row was rewritten as a sigma bound, as above.
- The offset row moved from -12.9 to 9.4 mV (mean ± 3 sigma) to -15.8 to 16.2 mV when the switch and its inverters were added. They carry no DC current into the core, and in a scratch copy with both removed the offset testbench gave -12.93 to 9.43 mV again with the same seeds, so the move comes from the mismatch draws that the new devices take and not from the circuit. It is still inside 20 mV, but above the 15 mV that the offset budget aims at, within the 13 % standard error of a 30-sample sigma.
