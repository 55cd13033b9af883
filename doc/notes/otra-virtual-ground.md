# OTRA virtual ground: error amplifier headroom

## What failed

The first schematic of the otra regulated each virtual ground with a five-transistor amplifier, a pfet_01v8_lvt pair (INP against VCM) over an nfet mirror, driving the gate of the common-gate device MNCP. In benches/otra.sp at typical, INP settled 68 mV below VCM and the inner loop gain at 2 MHz was 0.3, so the input resistance was 2.4 kohm.

The pair output (GP) has to sit one Vgs of MNCP above VCM, near 1.0 V, while the pair source sits one Vsg above VCM. With the pfet_01v8_lvt threshold near 0.53 V (well at VDD), the pair drain-source voltage is only about 0.45 V + Vt - GP, which is close to zero whatever the sizing. Moving MNCP into its own p-well with the body at its source lowered GP by about 50 mV, and a longer pair bought a little more, but the pair stayed at the edge of saturation and the virtual ground still sat 11 mV low. A pfet_01v8 pair has enough threshold, but its tail runs out of room at slow_cold.

## Fix

Each error amplifier is now a single nfet_01v8_lvt (MNAP, MNAN) with its gate on the input, loaded by a pfet copy of a replica branch. The replica (MNAR with its gate at VCM into the diode MPLR) sets the load current, so each input is servoed to the voltage at which MNAP carries the replica current, which is VCM. Every branch has an identical enable device in its source, so the power-down switch adds no offset. The virtual grounds at typical now sit 2.5 mV from VCM.

## Later changes

- benches/otra.sp now takes VCM from the bias block, which puts it at 0.48 V at slow_cold. With the amplifier devices at 60/3 the input resistance there is 234 ohm.
- The drain voltage difference between MNAR and MNAP was reduced by sizing the loads (32/8), so AR sits near GP. The systematic error is 0.4 mV at typical and at most 2.3 mV over the corners (otra-load-slow-hot.md).
- At slow_cold_lowrc, with VCM at 0.37 V, the nfet amplifiers starved. They were replaced by a pfet input stage on a mirrored tail (OTRA error amplifiers on a mirrored current).
