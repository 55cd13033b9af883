# Bias layout: PB mirror finger width

The first cut drew the PB copies in the widths that fitted one row: MPB, MPG, MPN and MPTAIL (W = 40) as two 20 um fingers, and MPL (W = 128) as eight 16 um fingers. LVS matched, but the extracted bias testbench gave VC2 = 1.4502 V at typical against 1.4392 V on the schematic, and the triode overdrive vc1_ov_mv rose from 296.0 to 306.2 mV.

A scratch copy of the schematic with the same split (eight W = 16 instances of MPL, two W = 20 of each W = 40 copy) gave 1.4505 V, so the wiring plays no part. The sky130 models depend on the finger width, so a 16 um finger and a 20 um finger carry different currents per micron, and MPL's share of the master current changes.

Every PB copy is now drawn in 8 um fingers, which divides both 40 and 128 um: five fingers for each W = 40 device and sixteen for MPL. The ratio is then set by the finger count alone. The extracted VC2 is 1.4458 V (vc1_ov_mv 301.9), the same as a scratch schematic with the 8 um split (302.3). The remaining 6 mV against the schematic's single W = 128 and W = 40 devices is the schematic's own ratio error, which a drawn mirror of equal fingers does not have.
