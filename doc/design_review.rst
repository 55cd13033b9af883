Design review
=============

Before design work the plan was checked against the requirements, the locked limits and the kit's model
files by hand calculation, with no simulation. A second reading of the plan added cases 11 to 13, and the
design moved on to fix each of them. Cases 14 to 18 come from a review of the bias change (the ladder hung
from VC2) by a reviewer who had no part in it, made by hand calculation and short simulations of single
devices and of a reduced bias cell, before the change was built. Cases 19 to 26 are faults of the first cut
that the fifth corner (slow_cold_lowrc) and a review of its results showed. Cases 27 to 29 come from a review
of the I/Q pair by a reviewer who had no part in it, made by hand calculation and short simulations of its own
(shortened iq runs at the five corners, the six crossings and six mismatch seeds at slow_hot, and runs of
power-down, wake-up, the VCM driver and the comparators' kickback on VTH). Cases 30 to 34 come from a review of
the carrier polarity and the whole-macro layout by a reviewer who had no part in them, made against the built
netlists and the sign-off logs by hand calculation and single-device runs of the nfet_01v8 on-resistance,
before either was built. Cases 33 and 34 belong to the whole-macro layout, and their tests are the macro
configuration's checks.
Each row names the failing case, its severity, the fix and the bench or run that covers it. Crossings are
runs outside CI, recorded in doc/crossings.rst by `make crossings`.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - slow_cold with res high: with the body effect, VC2 lands at 1.56 to 1.62 V against a 1.50 V ceiling, the
       ladder feed leaves saturation and every tap falls.
     - high
     - Triode devices, dummy and the bias replica sit in an isolated p-well with the body at VCM. Taps are
       budgeted at slow_cold.
     - dc_v1 prints headroom_mv (row headroom at slow_cold), feed_margin_mv, source_margin_mv and vcarcm_mv.
       slow_cold_lowrc is a corner of its own now (row headroom), and the crossings add slow transistors at 1.9 V.
   * - 2
     - At fast_hot VTH - VCM shrinks with R while DEMOD grows with 1/R, so a low threshold makes the flag stick
       after an electrode-off, and a 10 kHz carrier leaves ripple across it.
     - high
     - VTH raised above the in-range output (see case 11). The electrode-off case drives v1 to 400 mV in
       phase, and the system bench brings the electrode back on.
     - system prints flag_errors (row flag, every corner). The 10 kHz and mismatch system runs at fast_hot and
       slow_hot are crossings.
   * - 3
     - A free-running 1 MHz clock into the sequencer's flip-flops draws about 270 nA at fast_hot, and a
       sequencer in d_cosim draws nothing, so ipd_na cannot see it.
     - high
     - CLK gated by PD through sky130_fd_sc_hd__dlclkp_1. The power bench runs the synthesised sequencer on
       the kit cells' transistors.
     - power prints ipd_na at fast_hot (row pd_current).
   * - 4
     - With CLK stopped in power-down a sampled PD never reaches the flag register, and a PD pulse shorter
       than a clock period is often missed.
     - medium
     - PD clears the synchronisers, the counter and the flag register asynchronously. Its release is
       synchronised with two flip-flops.
     - sequencer_bench (rows logic_bench and logic_bench_checks) with the clock stopped in power-down and PD
       pulses of 5 to 400 ns, sequencer_reset (row logic_reset), and the short RTL run in make test.
   * - 5
     - The OTRA's extra mirror on the INN side adds a right-half-plane zero and costs 16 to 18 degrees.
     - medium
     - The mirror is on the INP side.
     - loop prints pm_deg from Tian's probe at VO (row stability, every corner).
   * - 6
     - A plain common-gate virtual ground needs about 150 uA per input for 300 ohm, and the offset budget left
       out the input offset current.
     - high
     - Virtual grounds regulated by a local loop at 20 uA per input. Triode K at most 175 uA/V2.
     - otra prints rin_ohm and inner_pm_deg (project rows otra_rin and otra_inner_stability), dc_v1 prints
       nonlin_pct, offset prints vos_mv.
   * - 7
     - With 30 samples the estimated sigma has about 13 % standard error, so a design at 16.7 mV fails for
       some seeds.
     - medium
     - Design target 15 mV at 3 sigma including the mean.
     - offset, 30 fixed-seed samples at typical (row offset), and the 200-sample crossing run.
   * - 8
     - At slow_hot a 200 us window is under five time constants, so settling error alone breaks the model
       row, and DEMOD may still be above the falling trip when the mask ends.
     - medium
     - VO is pulled to VSS in power-down, so DEMOD rises from below VTH. demod_mv is averaged over ten whole
       carrier periods from 290 us after PD falls.
     - system (rows function_typical and function) and model (row model_agreement), both from 290 us.
   * - 9
     - With the carrier on, vo never settles within 1 %, and with zero inputs the settled value is only the
       offset.
     - medium
     - Wake-up is measured with DC inputs v1 = v2 = 100 mV against a 1.6 mV band. Active current is taken in
       a later segment with the carrier.
     - power prints wake_us at slow_cold (row wakeup) and iact_ua at typical (row active_current).
   * - 10
     - Followers at 0.15 V overdrive put VCARCM near VSS at fs and -10 C, and the replica's sink falls into
       triode.
     - medium
     - Followers run in weak inversion (about 50 mV below threshold). The replica follower drives VCARCM
       through a unity-gain buffer.
     - dc_v1 prints vcarcm_mv, bias prints the buffer's pm_deg, and the fs, -10 C crossing.
   * - 11
     - In-phase square waves of 100 mV are in range. At fast_hot (res low) DEMOD settles at VCM + 188 mV,
       above a VCM + 180 mV threshold, so the flag stays high with a good electrode.
     - high
     - VTH moved to VCM + 0.30 V at typical (about 256 mV at res low). The electrode-off case still drives
       DEMOD far above it.
     - system_square runs in-phase square waves at fast_hot and prints flag_errors (project row).
   * - 12
     - The IREF diode keeps conducting in power-down. ipd_na read at VDD misses the 10 uA from the reference.
     - high
     - The IREF path is opened by PD. The benches drive IREF from a pfet mirror on its own supply, and power
       adds that current to ipd_na.
     - power (row pd_current at fast_hot), bias prints ipd_na.
   * - 13
     - VCM and VCARCM had no load limit. A decoupling capacitor on VCM slows wake-up past 2 us.
     - medium
     - Both pins allow up to 5 pF, which every macro bench fits. power also prints wake_vo_us, the settling of
       VO itself.
     - power (rows wakeup and wakeup_vo at slow_cold), bias prints settle_us with 5 pF on both pins.
   * - 14
     - The planned change put the replica's 20 uA and the VTH leg's 10 uA into the 22.5 kohm VCM leg, so VCM
       rose to 0.675 V at typical and 0.733 V at slow_cold, and VC2 would have needed 1.745 V at 1.7 V.
     - high
     - VCM is driven by a source follower (MVF) whose gate sits on a replica (MVR) fed with 10 uA into
       45 kohm, so the currents of the ladder and the VTH leg no longer set it.
     - bias prints vcm_v at every corner, dc_v1 headroom_mv (row headroom at slow_cold and slow_cold_lowrc).
   * - 15
     - Capacitors from VC1 and VC2 to VCM do not lower the VCM ripple, because the charge that VO injects
       through M5 and M6 returns through VCM (5.12 mV p-p with none, 5.08 mV with 3 pF). A passive 32 pF on
       VCM settles in 2.4 us.
     - medium
     - The VCM follower gives a low source impedance at 2 MHz. Its local loop has a stability row.
     - system prints vcm_ripple_mv (project row vcm_ripple, every corner), bias prints vcm_pm_deg (project row
       vcm_driver_stability) and settle_us.
   * - 16
     - A ladder sink copied from the IREF diode runs at its 0.15 V overdrive, and as a W=5 L=2 pair it spreads
       the gain by 1.8 % (sigma), so 30 samples read above 2 % for about 19 % of seeds. A larger sink at
       another length carries 13.1 uA.
     - medium
     - MREF and the sink MSINK are one matched pair (W=20 L=8) with a cascode on the sink. The other nfet
       copies come from their own diode.
     - gain prints gain_mv (project row gain_mismatch, 30 samples at typical).
   * - 17
     - MPT (VTH leg) and MPTAIL (VCARCM buffer tail) also hang on PB. With the master widened alone they
       carry 4.2 uA at slow_hot, and VTH - VCM falls to about 115 mV at fast_hot.
     - medium
     - Every PB copy is scaled with its master (W=40 L=1 per 10 uA). MPT later left with the VTH divider
       (case 26).
     - bias prints vth_vcm_mv and pm_deg, system flag_errors (row flag, every corner).
   * - 18
     - The bias block draws more than its 60 uA share once MPL feeds 30 uA.
     - low
     - None in the circuit. The bias block now draws about 130 uA with the VCM follower, and the macro
       436 uA against the 650 uA limit.
     - power prints iact_ua at typical (row active_current).
   * - 19
     - slow_cold_lowrc: VC2 - VC1 falls with the resistors to 0.20 V, so full-scale VO rises to 0.20 V, while
       the replica's overdrive does not scale. M5 keeps 10.8 mV of headroom and linearity reaches 3.87 %.
     - high
     - The ladder hangs from VC2 through the replica, so M5's headroom is Vov - (VC2 - VC1) - 0.04 V^2 /
       (VC2 - VC1), nearly flat in R.
     - dc_v1 (rows headroom at slow_cold and slow_cold_lowrc, linearity at every corner).
   * - 20
     - slow_cold_lowrc: the OTRA's nfet error amplifiers are biased by VCM - Vt and starve at VCM = 0.37 V.
       The input resistance reaches 3058 ohm and wake-up 7.29 us.
     - high
     - The error amplifiers are one pfet_01v8_lvt stage on a tail mirrored from IBIAS, with cascoded drains
       and level-shifting followers.
     - otra (project rows otra_rin and otra_inner_stability), power (rows wakeup and wakeup_vo at slow_cold
       and slow_cold_lowrc), crossings at ff and fs, -10 C.
   * - 21
     - The gain spreads with a sigma of 3.6 % over mismatch (16 samples), mostly from the two mirror pairs that
       set the ladder current.
     - medium
     - One matched pair sets the ladder current (case 16). The bench reference's own mirror spreads by about
       2 %, which is the chip reference's tolerance, so the gain bench feeds an exact 10 uA.
     - gain (project row gain_mismatch, 30 samples at typical).
   * - 22
     - Under d_cosim the sequencer's registers start unknown and a PD high from t = 0 clears nothing, so with
       the electrode already off FLAG rose 21 us after PD at fast_hot, inside the mask.
     - medium
     - Every testbench that runs the sequencer starts with a PD edge, as a power-on reset gives. The system
       testbench adds a wake-up with the electrode off, and a mid level at the sequencer's output counts as
       wrong.
     - system prints flag_errors (row flag, every corner).
   * - 23
     - The comparator testbench drove the comparator from an ideal 10 uA and a fixed VTH, while VTH moves from
       0.61 to 0.86 V over the corners.
     - medium
     - The testbench holds the whole analog path, so the bias cell gives VTH and the current and the OTRA
       drives the low-pass.
     - comparator (row hysteresis at every corner, project row hysteresis_mismatch over 30 samples).
   * - 24
     - With 5 pF on VCM, VCM carried 5.8 mV p-p at 2 MHz with the electrode on.
     - medium
     - The VCM follower (case 15).
     - system (project row vcm_ripple, every corner).
   * - 25
     - FLAG must hold while CLK stops with the macro active, as the port table says.
     - low
     - FLAG is a register clocked by the gated CLK, so it holds. The port table says so.
     - sequencer_bench (row logic_bench) and the short RTL run in make test stop CLK while active in both
       FLAG states.
   * - 26
     - slow_hot: the replica's overdrive grows with temperature, so M5 and M6 hold the loop with the electrode
       off and DEMOD settles near VCM + 0.41 V, about 60 mV above VTH. After a wake-up with the electrode off,
       FLAG rises 53 us after PD, once DEMOD crosses VTH.
     - medium
     - The replica is W=3.3, which trades some cold headroom (69.6 mV at slow_cold) for the electrode-off level.
       The 8-sample crossing at slow_hot still gave up to 3 wrong samples, so VTH now comes from a divider of
       VC2 - VCM (259 to 275 mV over the corners) instead of a leg that followed the resistors.
     - system (row flag at slow_hot, sampled 98 us after each electrode-off event), the system crossing
       with 8 mismatch samples at slow_hot.
   * - 27
     - I/Q pair at slow_hot with mismatch: the in-phase rows read DEMOD - VCM, which carries each channel's
       offset. One of six seeds gave the Q channel 58.6 mV (limit 60), with a zero-input level of -6.9 mV, so
       its gain alone gave 65.6 mV. The single channel's function row has the same exposure.
     - medium
     - No fix. The rows stay on the absolute output, as the function rows are, and iq also prints each
       channel's output less its own zero-input level (i_gain_mv, q_gain_mv). The thin slow_hot margin comes
       from the gain following res_high_po.
     - iq (rows iq_in_phase_i and iq_in_phase_q, every corner, nominal). The mismatch case stands only in the
       review's own runs and is not a CI row.
   * - 28
     - iq drove an ideal step on v1 where it switched from the I phase to the Q phase (from -0.6 mV to -100 mV
       in 2 ns).
     - low
     - The switch now falls at 602.375 us, where both waves are 0.707 of full scale.
     - iq.
   * - 29
     - iq left FLAG_RAW_I and FLAG_RAW_Q without their next stage.
     - low
     - Each now drives a sky130_fd_sc_hd__buf_2, as in empiq.
     - iq.
   * - 30
     - slow_hot, electrode off (v1 = 400 mV) while CPOL is high, then back to the normal polarity. The inverted
       DEMOD can sit near VSS and the normal one settles only 137 mV above the comparator's upper trip, so the
       return takes 1.6 to 1.93 time constants (69 to 83 us). A hold of 1.5 time constants ends first and FLAG
       drops for 4 to 20 clocks.
     - high
     - FLAG is held while the synchronised CPOL is high and for 128 clocks after it returns, sized from VSS to
       the trip at the lpf_corner row's lower bound (88 us) plus the comparator and the synchroniser.
     - polarity_flag (row flag_polarity, every corner), with the electrode coming off in the inverted polarity
       and its return; sequencer_bench (row logic_bench) on the hold's exact length; planted fault
       fault_logic_hold.
   * - 31
     - A gain row written as DEMOD(1) = -DEMOD(0) within 0.8 mV fails on a correct circuit, because both
       polarities carry the same offset and v1² term: D0 + D1 is -1.84 mV at typical and -7.07 mV at fast_hot.
     - medium
     - The row is taken on offset-free values, with Dz at v1 = 0 in the same run, and the v1² term of 0.24 to
       0.31 mV is budgeted within the 1 %.
     - polarity (row polarity_gain_match, every corner).
   * - 32
     - A chopped residual read at v1 = 0 with the carrier on cannot fail, because the swap is then a half-period
       shift of the carrier: a switch that never swaps and an offset that does not cancel both read zero.
     - medium
     - The residual is read at v1 = 5 mV in phase: 3 sigma about the mean of (D0 - D1) / 2 over 30 samples at
       most 1 mV (held as a sigma of at most 0.333 mV, because signoff's 3sigma statistic judges mean ± 3
       sigma), and every sample within 3.2 to 4.8 mV. VO's mean is read once the loop has settled, which
       keeps each sample at 60 us of simulated time.
     - polarity (rows chopped_offset and chopped_small_signal, 30 samples at typical); planted fault
       fault_switch (a gate label of the switch on the wrong line), caught by chopped_function, and in a
       run of eight samples outside CI by chopped_small_signal too.
   * - 33
     - LVS of the drawn macro against the hand-written netlists fails, because they hold estimated wire loads
       and the bias and comparator schematics hold ideal capacitors, and the routed sequencer has more cells
       (clock-tree and hold buffers) than the synthesised one.
     - medium
     - An LVS netlist with no wire loads, which move to a bench-only include, and the flow's routed netlist as
       the sequencer. The netlists above the leaf cells instantiate the loads as subcircuits that only the
       benches' include (netlist/wire_loads.spice) defines, and the build leaves those lines out of the LVS
       netlist (build/lvs/empiq.spice). The bias and comparator schematics lost their ideal capacitors when
       the cells were drawn.
     - signoff/empiq_macro.toml, check lvs (the flattened macro against that netlist, with the routed
       sequencer of 102 cells); signoff/empiq_iq_macro.toml, check lvs, for the I/Q pair; the power bench
       runs the routed netlist (rows pd_current, wakeup, active_current).
   * - 34
     - A transient row on the whole extracted macro runs the sequencer on transistors, which needs reltol 1e-4
       and a 0.5 ns step to count, far past CI's time. Wire loads copied from an extraction are compared with
       nothing afterwards.
     - medium
     - The macro's row is the bandwidth at typical with the sequencer static, and the wire-load include is
       written by the build and compared with the committed copy.
     - signoff/empiq_macro.toml: row macro_bandwidth (bw_macro on the extracted macro at typical, which also
       prints the sequencer's polarity output and CPOL_N, so a wrong static state shows) and check rebuilt
       (netlist/wire_loads.spice against the one scripts/wire_loads.py writes from this extraction).
   * - D1
     - The datasheet left out what FLAG detects and PD at power-up, and stretched the power-down row past
       fast_hot and the THD row past the model.
     - low
     - Trips, PD rule, rows narrowed.
     - Runs D and E of the datasheet.
