Design review
=============

Before design work the plan was checked against the requirements, the locked limits and the kit's model
files by hand calculation, with no simulation. A second reading of the plan added cases 11 to 13, and the
design moved on to fix each of them.
Each row names the failing case, its severity, the fix and the bench or run that covers it. A row whose test
comes with a later part of the work says so.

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
       The crossing with slow transistors and low passives comes with the corner work.
   * - 2
     - At fast_hot VTH - VCM shrinks with R while DEMOD grows with 1/R, so a low threshold makes the flag stick
       after an electrode-off, and a 10 kHz carrier leaves ripple across it.
     - high
     - VTH raised above the in-range output (see case 11). The electrode-off case drives v1 to 400 mV in
       phase, and the system bench brings the electrode back on.
     - system prints flag_errors (row flag, every corner). The 10 kHz and mismatch system runs at fast_hot and
       slow_hot are crossings that come with the corner work.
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
     - tests/rtl/sequencer_short_tb.sv, run by make test, with the clock stopped and with 300 ns PD pulses.
       The self-checking bench and the reset test come with the logic sign-off work.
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
     - offset, 30 fixed-seed samples at typical (row offset). The 200-sample run comes with the corner work.
   * - 8
     - At slow_hot a 200 us window is under five time constants, so settling error alone breaks the model
       row, and DEMOD may still be above the falling trip when the mask ends.
     - medium
     - VO is pulled to VSS in power-down, so DEMOD rises from below VTH. demod_mv is averaged over ten whole
       carrier periods from 290 us after PD falls.
     - system (rows function_typical and function). The model row comes with the model.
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
     - dc_v1 prints vcarcm_mv, bias prints the buffer's pm_deg. The fs, -10 C crossing comes with the corner
       work.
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
