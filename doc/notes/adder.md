# Adder

Each carrier input drives a pfet_01v8 source follower (MFP for CARP to GP, MFN for CARN to GN), W = 80 um as eight 10 um fingers at L = 0.5 um, in its own n-well tied to its source. The drains go to VSS. Each follower runs at 20 uA from two unit pfet sources (W=40 L=1, Vdsat about 0.1 V), copied from the diode MBIAS that takes the 10 uA IBIAS current, so the adder draws 50 uA nominal.

At 20 uA the followers sit in weak inversion (Vsg - Vt is -15 mV at typical and -26 mV at fast_hot), well inside the 50 mV overdrive limit, so their Vsg matches the bias block's replica MFR, which runs at the same current per finger width. With the body at the source there is no body effect, and the gain is set by the output conductances alone.

adder.sch is drawn with wires in xschem, with eight fingers on MFP and MFN.

In power-down IBIAS is pulled to VDD, which turns the sources off, and GP and GN are pulled to VSS so the core gates never float.

## Ports

| Port | Level (typical) | Notes |
|---|---|---|
| CARP, CARN | VCARCM +- v2 (0.301 V) | driven through 1 kohm |
| GP, GN | VC +- v2 (1.277 V) | each loads two W=4 L=6 lvt gates and 10 fF in the testbench |
| IBIAS | 10 uA sunk by bias | pfet diode to VDD |
| PD | CMOS, high = power-down | |

## Results

Taken with `signoff sim signoff/empiq.toml adder --corner CORNER`, bias and adder together, with the carrier riding on the bias block's VCARCM. gain is the large-signal slope over v2 = +-100 mV, the lower of the two sides. gp_err_mv is the larger of GP - VC and GN - VC at v2 = 0. src_margin_mv is Vds - Vdsat of the follower sources at the top of the swing.

| Figure | typical | slow_cold | slow_hot | fast_hot | slow_cold_lowrc |
|---|---|---|---|---|---|
| gain | 0.991 | 0.990 | 0.985 | 0.991 | 0.991 |
| bw_mhz | 112 | 120 | 98 | 105 | 120 |
| gp_err_mv | 0.6 | 0.5 | 2.2 | 1.6 | 2.3 |
| src_margin_mv | 267 | 160 | 68 | 378 | 248 |
| iq_ua | 50.1 | 48.4 | 49.7 | 51.7 | 48.2 |
| ipd_na | 0.33 | 0.013 | 0.46 | 25.1 | 0.013 |

The sources were widened from W=16 because the bias block's new ladder puts VC, and so GP and GN, about 70 mV higher at slow_hot. The power-down current at fast_hot is 25.1 nA against the 25 nA share that the budget gives the adder. It does not come from the four source devices, because widening them from W=16 to W=40 left it at 25.1 nA. The likely path is the PD inverter's minimum-length pfet (MINVP, off with PD high), since a minimum-length pfet_01v8 leaks about that much at fast_hot, but no run has isolated it.

The bandwidth leaves no room for well capacitance. The source follower n-wells load GP and GN once the layout exists, and the extracted netlist has to be checked against the 40 MHz floor.
