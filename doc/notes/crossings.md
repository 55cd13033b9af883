# Crossings

`make crossings` runs each block's shortest testbench once at each crossing that the specification's ranges allow, through the scratch corners of crossings/crossings.toml, and then the long system and offset runs. scripts/crossings.py writes every printed figure with its command into doc/crossings.rst, failures too. The record below is from the final circuit, with core, adder and otra extracted and bias, lpf and comparator on their schematics. Note that `signoff sim` shortens a long list of figures ("and 17 more"), so the bias testbench's settling and follower margins at the crossings are in its run logs only.

| Crossing | Process, VDD, temperature, passives |
|---|---|
| ff_1v7_hot | ff, 1.7 V, 70 C, low |
| ff_1v7_cold_lowrc | ff, 1.7 V, -10 C, low |
| ff_1v9_cold_lowrc | ff, 1.9 V, -10 C, low |
| ss_1v9_cold | ss, 1.9 V, -10 C, high |
| sf_1v7_cold | sf, 1.7 V, -10 C, typical |
| fs_1v7_cold | fs, 1.7 V, -10 C, typical |

## Block testbenches

| Figure (row) | ff_1v7_hot | ff_1v7_cold_lowrc | ff_1v9_cold_lowrc | ss_1v9_cold | sf_1v7_cold | fs_1v7_cold |
|---|---|---|---|---|---|---|
| otra rin_ohm (<= 300) | 274 | 173 | 158 | 157 | 169 | 188 |
| otra inner_pm_deg (>= 45) | 63.6 | 63.3 | 63.8 | 66.6 | 62.5 | 61.3 |
| bias vth_vcm_mv | 262 | 247 | 249 | 263 | 247 | 261 |
| bias feed_margin_mv | 212 | 307 | 492 | 324 | 250 | 196 |
| adder gain | 0.989 | 0.991 | 0.992 | 0.991 | 0.991 | 0.991 |
| lpf tau_us | 25.0 | 24.0 | 24.0 | 39.4 | 31.4 | 31.4 |
| comparator hyst_mv (15 to 35) | 24.0 | 23.6 | 23.8 | 24.2 | 24.2 | 23.5 |
| dc_v1 nonlin_pct (<= 3) | 1.72 | 1.36 | 1.16 | 0.38 | 0.90 | 0.68 |
| dc_v1 headroom_mv (>= 50) | 211 | 80 | 89 | 80 | 78 | 78 |
| dc_v1 vcarcm_mv | 422 | 197 | 211 | 316 | 176 | 325 |
| loop pm_deg (>= 45) | 70.4 | 54.8 | 58.5 | 65.5 | 59.7 | 56.7 |
| bw bw_mhz (>= 4) | 6.57 | 11.8 | 11.3 | 15.2 | 17.3 | 22.2 |

Every block works at every crossing and every row that applies there is met. The VCM follower's margin is met too (at least 103 deg with 5 pF). The comparator testbench also runs its 30 mismatch samples at each crossing, and every sample stays within 15 to 35 mV. The stretch bandwidth (8 MHz, a typical-only row) is 6.57 MHz at ff_1v7_hot, which is information only.

The carrier budget (VCARCM - v2 at least 0.1 V above VSS) holds at fs and -10 C (0.225 V), which is where the architecture sets it. At sf and -10 C VCARCM is 0.176 V, so the trough of a 100 mV carrier sits 76 mV above VSS, and at ff, -10 C and low passives 97 mV. The function rows hold there, because the followers' gates only need the carrier source to reach that level, but the budget is missed at those two crossings and is listed here.

## System and offset runs

| Run | demod_mv | flag_errors | vcm_ripple_mv |
|---|---|---|---|
| system, fast_hot, 10 kHz carrier | 84.0 | 0 | 0.006 |
| system, fast_hot, 8 mismatch samples | 66.7 to 95.2 (sigma 8.6) | 0 in every sample | 0.53 to 0.58 |
| system, fast_hot, square waves, 8 samples | 147 to 175 (sigma 8.7) | 0 in every sample | 2.26 to 2.49 |
| system, slow_hot, 8 mismatch samples | 53.5 to 74.6 (sigma 6.3) | 0 in every sample | 0.21 to 0.34 |
| system, slow_cold_lowrc, 8 mismatch samples | 79.9 to 104.0 (sigma 7.3) | 0 in every sample | 0.44 to 0.50 |
| offset, typical, 200 samples | vos_mv -12.9 to 13.2, sigma 4.62, row figure -14.95 mV (limit +-20) | | |

- The flag is right in every mismatch sample at the three corners and with square waves. An earlier run at slow_hot gave up to 3 wrong samples, which led to the VTH divider (note VTH that followed the resistors).
- Under mismatch DEMOD spreads with a sigma of 6 to 9 mV, mostly from the output offset. At slow_hot, where the nominal figure is 64.6 mV, the lowest of the eight samples is 53.5 mV, under the 60 mV of the function row (how many fall under it was not kept), and at slow_cold_lowrc one of the eight reaches 104.0 mV. The function rows are nominal rows and hold there, but these samples are listed as misses. The gain follows res_high_po, so the nominal figure sits near the ends of the band at the resistor corners.
- With in-phase square waves the product has a 2 MHz term of full amplitude at the edges, and VCM carries 2.3 to 3.1 mV p-p. The vcm_ripple row is set for sine carriers, where it is met, and the square-wave figure is listed here.
- The rows printed as missed in doc/crossings.rst for function_typical (a typical-only row) and for function and vcm_ripple with square waves are information, as signoff prints every row at every run.

The record predates the I/Q pair, which added three sinks to the bias cell and split demod into the bias and one
channel. The single-channel figures at the five corners came out the same after that change, and `make
crossings` was not run again. The pair itself was run at the six crossings only in its review's shortened runs
(doc/notes/iq-pair.md).

The carrier switch and the polarity testbench were run once at the six crossings, not through `make crossings`
(which now includes them), with `signoff sim crossings/crossings.toml carrier_switch polarity --corner
ff_1v7_hot,ff_1v7_cold_lowrc,ff_1v9_cold_lowrc,ss_1v9_cold,sf_1v7_cold,fs_1v7_cold --samples 0`:

| Crossing | ron_ohm | chopped_mv | chopped_full_mv | gain_match_pct |
|---|---|---|---|---|
| ff_1v7_hot | 94.5 | 4.30 | 85.7 | 0.57 |
| ff_1v7_cold_lowrc | 43.7 | 4.54 | 91.6 | 0.77 |
| ff_1v9_cold_lowrc | 37.8 | 4.53 | 91.2 | 0.74 |
| ss_1v9_cold | 57.7 | 3.49 | 70.2 | 0.27 |
| sf_1v7_cold | 49.9 | 3.94 | 79.3 | 0.65 |
| fs_1v7_cold | 69.0 | 3.93 | 79.2 | 0.35 |

Every figure holds its row (switch_ron at most 300 ohm, chopped_function 60 to 100 mV, polarity_gain_match at
most 1 %). The gain match is closest to its limit with fast transistors, cold and low passives. The
polarity_flag and iq testbenches were not run at the crossings, and the rest of doc/crossings.rst was not run
again after the switch was added.
