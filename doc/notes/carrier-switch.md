# Carrier switch

The carrier switch sets the polarity of the carrier that reaches the adder. It is a cross of four nfet_01v8, each W = 20 um as four 5 um fingers at L = 0.15 um, with every body at VSS. The straight pair (MSP for CARP to CARP_SW, MSN for CARN to CARN_SW) is on while CPOL_N is high. The crossed pair (MXP for CARP to CARN_SW, MXN for CARN to CARP_SW) is on while CPOL_P is high. The gates are driven by kit inverters from the sequencer, so they swing from VSS to VDD. The cell draws no DC current.

All four devices are drawn the same way round, with the source on the carrier pin and the drain on the adder side. Each output therefore carries two drains (the smaller junction with four fingers), and CARP_SW and CARN_SW see the same load in either polarity.

## Ports

| Port | Level | Notes |
|---|---|---|
| CARP, CARN | VCARCM +- 100 mV, 0.10 to 0.62 V over the corners | carrier through 1 kohm |
| CPOL_N, CPOL_P | CMOS, complementary | CPOL_N high is the normal polarity |
| CARP_SW, CARN_SW | as the carrier pins | adder follower gates (MFP, MFN) |
| VSS | | bodies |

## Sizing

An nfet is enough because the carrier never rises above 0.62 V, which leaves at least 1.08 V of gate drive at 1.7 V. The on-resistance is highest at slow_hot at the top of the carrier. In a lone-device run at slow_hot and 0.62 V, a 1 um device gave 4.3 kohm um, but with 5 um fingers it is about 3.0 kohm um, so W = 20 um gives 148 ohm against the 300 ohm budget. A wider switch would add channel charge and gate load to the CPOL lines and barely move the pole, which is set by the follower gate behind the 1 kohm carrier source.

## Testbench

benches/carrier_switch.sp takes VCARCM from the bias cell at the corner, with the bench reference, and sets CARP and CARN at VCARCM +- 100 mV. CPOL_N and CPOL_P come from a chain of two sky130_fd_sc_hd__inv_1 on VDD, and the outputs drive the adder, biased from IB_ADDER, with the core's gate load on GP and GN.

The on-resistance is read in a DC sweep. The 1 kohm sources are shorted, and a test current of +-10 uA is passed from CARN_SW to CARP_SW, through both closed switches. Each path's resistance is its voltage drop at +10 uA less the drop at -10 uA, over 20 uA. The sweep runs once in each polarity and at both carrier levels. At typical this agrees within 0.03 % with a small-signal AC reading at 1 kHz, taken once in a copy of the deck. ron_ohm is the highest of the eight values, and ron_mismatch_pct is the largest difference between a straight and a crossed path at the same level, over their mean. The last step puts the 1 kohm sources back and runs AC from the carrier source to CARP_SW and CARN_SW, and pole_mhz is the lower -3 dB frequency of the two (normal polarity, CARP at the high level).

## Results

Made with `signoff sim signoff/empiq.toml carrier_switch --corner typical,slow_cold,slow_hot,fast_hot,slow_cold_lowrc -j 1`. The switch, the bias and the kit inverters are schematics. The adder is its extracted layout from `make build/layout/adder.gds`. The four paths agree to better than 1e-9 % at every corner, so one value is given for each level.

| Figure | typical | slow_cold | slow_hot | fast_hot | slow_cold_lowrc |
|---|---|---|---|---|---|
| vcarcm_v | 0.364 | 0.297 | 0.523 | 0.438 | 0.201 |
| Ron at VCARCM + 100 mV (ohm) | 66.6 | 71.5 | 148.2 | 72.5 | 61.7 |
| Ron at VCARCM - 100 mV (ohm) | 53.2 | 54.5 | 88.1 | 60.0 | 49.8 |
| ron_ohm | 66.6 | 71.5 | 148.2 | 72.5 | 61.7 |
| pole_mhz | 736 | 709 | 705 | 762 | 703 |

The switch_ron row (ron_ohm at most 300 ohm) is met at every corner. At slow_hot the worst path is about half the limit.

Device mismatch was run once at typical with `signoff sim signoff/empiq.toml carrier_switch --corner typical --samples 10 -j 1`. Over the ten samples ron_ohm spans 63.7 to 69.2 ohm and ron_mismatch_pct 0.42 to 1.86 %. VCARCM moves with the bias cell's own mismatch (0.331 to 0.388 V), but the mismatch figure compares paths at the same level within each sample.

## Pole into the follower gates

At slow_hot the operating point gives the follower (80 um x 0.5 um) a gate capacitance of 168 fF. The switch adds about 30 fF (half the channel of the closed device, two drain junctions and the open device's overlap). With 1 kohm + 148 ohm this gives 1 / (2 pi x 1.15 kohm x 200 fF) = 690 MHz, close to the 705 MHz of the AC run. If the whole gate oxide of the follower (336 fF) were counted, the pole would still be 380 MHz. Either way it is well above the 100 MHz floor, and the switch's own share of the time constant is about 13 %.

## Not checked

- This testbench runs no transient. The channel's polarity testbenches (polarity and polarity_flag) switch CPOL during a transient with the switch in place, at every corner, but they read only settled outputs and FLAG, so the charge injection at a change and the short time in which both pairs are on when CPOL falls are not measured on their own.
- These figures were taken before the cell was drawn, with the switch on its schematic and an estimated wire to the adder. The drawn cell and its wiring are in layout-carrier_switch.md and layout-macro.md.
- Mismatch was sampled at typical only, over ten samples.
