# OTRA error amplifiers on a mirrored current

## Design

Each virtual ground is still held at VCM by a local loop around its common-gate device (MNCP, MNCN). The error amplifiers are now one pfet_01v8_lvt input stage with three inputs on a shared source node SE:

- MPAR has its gate on VCM and is the replica. MPAP and MPAN have their gates on INP and INN.
- MPT copies the 10 uA of MPB into a 45 uA tail, so each branch carries 15 uA whatever VCM and Vt do. The input gm is 190 to 225 uS over the corners.
- The nfet_01v8 loads are a mirror of the replica branch (MNLR diode, MNLP and MNLN copies). A branch carries its third of the tail only when its gate sits at VCM, so each input is servoed to VCM.
- A swing at INP moves SE, and the replica current that this changes is mirrored into both loads. At the INN output the two effects cancel, so below the mirror pole the two loops do not couple.
- The cascodes MPCR, MPCP and MPCN (gate at VSS) set the input drains about one Vsg above VSS, so the Vsd of the replica and of the amplifiers agree within 40 mV although AR and EP differ by up to 0.4 V. At typical and fast_hot they run in triode, which is acceptable because they only level the drains.
- The followers MPFP and MPFN (pfet_01v8_lvt 80/1, each in its own n-well tied to its source, 10 uA from MPSP and MPSN) lift the amplifier output EP by 0.3 to 0.65 V to the gate of MNCP. The amplifier output can therefore sit low, where the loads stay saturated.
- CEP (20 x 20 MIM) with REP (5 kohm) in series sets the inner crossover at 11 to 14.5 MHz and puts a zero just above it. CEN and REN do the same on the INN side.

In power-down the pull-up on IBIAS turns off MPT, MPSP and MPSN, MNSR pulls the load diode to VSS, and GP and GN are pulled to VSS as before. No branch of the amplifier has an enable device.

## What failed

At slow_cold_lowrc (ss, 1.7 V, -10 C, res and cap low) VCM falls to 0.366 V. The old amplifiers were nfet_01v8_lvt 60/3 with the gate on the input and the source at VSS, and their current was set by the replica at VCM - Vt. With Vt at 0.49 V each carried 0.25 uA (gm 7.7 uS) against 7 uA at typical, and the inner loop gain at 2 MHz fell to 0.6. The otra testbench gave rin_ohm 3058 (limit 300) and the power testbench gave wake_us 7.29 us (limit 2). The same starvation gave 903 and 669 ohm at ff, -10 C, res low (1.7 V and 1.9 V) and 298.6 ohm at fs, 1.7 V, -10 C.

## Cause

An nfet with its gate at VCM cannot carry a useful current at this corner, whatever sets its bias. A tail or a source node above VSS only lowers Vgs further, and at Vgs = 0.366 V the device would need a W/L of several hundred to carry a few microamps. The input therefore moved to a pfet, whose source sits one Vsg above VCM.

## Attempts that failed

Unless noted, the runs below are from `signoff sim signoff/empiq.toml otra --corner CORNER -j 2` on the schematic.

- A flipped voltage follower holding SE at VCM + Vsg oscillated in a scratch transient of the otra deck at slow_cold_lowrc. The three input devices put about 5 pF on SE, so that node's pole (an estimated 9 MHz) sat below the follower loop's crossover.
- With the pfet drains directly on GP, the drain had to sit one Vgs of MNCP above VCM. That left MPAP less than 0.05 V of Vsd - Vdsat at slow_hot and fast_hot, so rin_ohm reached 398 at slow_hot and vg_err_mv -6.2 mV. Widening MNCP to 80/1 to lower GP cost about 13 deg of inner phase margin.
- In a scratch operating-point scan, pfet_01v8 inputs needed Vsg of 1.08 to 1.26 V at slow_cold, which leaves less than 0.15 V for the tail at slow_cold.
- Without the cascodes, loads of nfet_01v8_lvt 4/8 put AR at 0.83 V and EP at 0.24 V, and vg_err_mv reached 10 mV at slow_cold_lowrc. Loads of 16/16 pushed MPAR into triode at fast_hot (14 mV).
- Inputs of 120/3 with 16/4 loads gave 17.8 mV as 3 sigma of 30 samples of the offset testbench (`--samples 30` at typical). The final 200/4 inputs and 24/6 loads give 14.5 mV.

## Inner loop figure

At fast_hot the otra testbench's loop gain (A from the current run times H from the VCM run) rises back to about 1 between 150 and 500 MHz, with its phase near -290 deg. A scratch deck with the loop broken at the gate of MNCP gave 55.1 deg at the crossover, against 54.0 deg from the testbench, and a loop gain that falls steadily to 0.03 at 1 GHz. The follower drives GP, so that break does not change the load on the amplifier. The rise is therefore feedthrough in the two-run method. A 2 uA current step into INP at fast_hot settles within 50 ns, with no ringing.

## Results

All figures are from the schematic, with `signoff sim signoff/empiq.toml BENCH --corner CORNER -j 2` from the project root.

| Figure | Limit | typical | slow_cold | slow_hot | fast_hot | slow_cold_lowrc |
|---|---|---|---|---|---|---|
| otra.rin_ohm | <= 300 | 185 | 168 | 234 | 240 | 175 |
| otra.inner_pm_deg | >= 45 | 61.8 | 68.7 | 64.0 | 54.0 | 57.6 |
| otra.inner_ugf_mhz | | 12.5 | 13.0 | 10.8 | 11.3 | 14.4 |
| otra.iq_ua | <= 380 | 232 | 228 | 232 | 234 | 228 |
| otra.ipd_na | <= 40 at fast_hot | 3.0 | 5.1 | 7.6 | 21.0 | 5.0 |
| otra.vg_err_mv | systematic, +-2 | 0.60 | 0.75 | 0.43 | 0.88 | 1.21 |
| loop.pm_deg | >= 45, aim 55 | 70.0 | 68.4 | 74.9 | 73.4 | 70.6 |
| loop.ugf_mhz | >= 9 typical, >= 6 slow_hot | 12.3 | 13.6 | 9.4 | 10.4 | 12.8 |
| bw.bw_mhz | >= 4 | 13.9 | 17.1 | 10.7 | 9.5 | 16.2 |
| dc_v1.nonlin_pct | <= 3 | 0.63 | 0.56 | 0.26 | 1.34 | 3.89 |
| dc_v1.headroom_mv | >= 50 at the slow_cold corners | 81 | 60 | 129 | 101 | 10.7 |
| power.wake_us | <= 2 | | 0.73 | | 0.86 | 0.76 |
| power.wake_vo_us | <= 2 | | 0.96 | | 0.86 | 0.80 |
| power.ipd_na | <= 200 | | 6.8 | | 75.2 | 6.8 |

- `signoff sim signoff/empiq.toml offset --corner typical --samples 30 -j 2` gives a sigma of 4.26 mV, and mean minus 3 sigma is -14.5 mV (mean plus 3 sigma 11.0 mV). With `--samples 0` the offset is -1.24 mV. The old amplifiers gave 10.2 mV (sigma 3.3 mV).
- The system testbench at typical gives demod_mv 76.6 and flag_errors 0.
- At slow_cold_lowrc nonlin_pct is 3.89 %, against 3.87 % with the old amplifiers. A cubic fit of the dc_v1 sweep gives the same square term (4.2 mV at v1 = 100 mV) with both, so this term does not come from the OTRA input resistance. It follows the 10.7 mV of triode headroom of M5, which the bias block sets.

The crossings were run once with a scratch configuration that includes signoff/empiq.toml and adds the corners below (`signoff sim CONFIG otra --corner NAME -j 2`).

| Crossing | rin_ohm | inner_pm_deg | vg_err_mv |
|---|---|---|---|
| ff, 1.7 V, -10 C, res and cap low | 169 | 57.5 | 0.95 |
| ff, 1.9 V, -10 C, res and cap low | 155 | 58.5 | 0.80 |
| fs, 1.7 V, -10 C, res and cap typical | 178 | 62.7 | 0.87 |
| fs, 1.7 V, -10 C, res and cap low | 183 | 57.2 | 1.67 |
| fs, 1.7 V, -10 C, res and cap high | 193 | 67.1 | 0.38 |
