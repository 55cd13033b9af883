# Comparator

The comparator compares DEMOD (INP) with VTH (INN) and drives FLAG_RAW high when DEMOD is above VTH. It is a two-stage continuous-time circuit. The first stage is an nfet_01v8_lvt pair loaded by pfet_01v8_lvt diodes with a cross-coupled pair beside them, and this positive feedback sets the hysteresis. The second stage mirrors the two diode currents into one node (STAGE2), and a CMOS inverter drives OUT.

## Ports

| Port | Direction | Notes |
|---|---|---|
| INP | input | DEMOD, about 1.6 Mohm and 20 pF source, gate only |
| INN | input | VTH ladder tap, gate only |
| OUT | output | CMOS, high when INP > INN, low in power-down |
| IBIAS | input | 10 uA sunk by the bias block, off in power-down |
| PD | input | CMOS, high = power-down |
| VDD, VSS | supply | 1.7 to 1.9 V |

## Operation

The IBIAS current enters a diode-connected pfet_01v8 (MP0). A narrow copy (MP1, about 1.6 uA) feeds an nfet diode (MN0), and the tail (MN1) is twice that, about 3.3 uA. The input pair runs close to weak inversion, so its gate-source voltage stays low and TAIL keeps enough headroom at 0.55 V common mode.

With a cross-pair to diode ratio of alpha, the first stage flips when the branch currents reach the ratio alpha, so the hysteresis is about 2 n Ut ln(alpha). We use alpha = 23/16 = 1.44. Because the pair is near weak inversion the hysteresis rises with absolute temperature and hardly depends on the tail current or the process corner.

The second stage compares copies of the two diode currents. Outside the transitions one diode carries no current, so STAGE2 sits at a rail and the output inverter draws no static current.

## Device sizes

| Device | Type | W/L (um) | Reason |
|---|---|---|---|
| MP0 | pfet_01v8 | 10/2 | IBIAS reference diode |
| MP1 | pfet_01v8 | 1/2 | narrow copy, 1.6 uA to the nfet diode |
| MN0, MN1 | nfet_01v8 | 4/4, 8/4 | tail of 3.3 uA at low overdrive |
| MN2, MN3 | nfet_01v8_lvt | 16/2 | low Vgs at 0.55 V CM, L 2 limits DIBL |
| MP2, MP3 | pfet_01v8_lvt | 16/2 | diode loads, headroom at ss and -10 C |
| MP4, MP5 | pfet_01v8_lvt | 23/2 | cross pair, ratio 1.44 sets the hysteresis |
| MP8, MP9 | pfet_01v8_lvt | 16/2 | 1:1 copies of the diodes |
| MN4, MN5 | nfet_01v8 | 1/2 | second-stage mirror |
| MP10, MN6 | pfet_01v8_hvt, nfet_01v8 | 1/0.15, 0.5/0.15 | output inverter |
| MP11, MN7 | pfet_01v8_hvt, nfet_01v8 | 1/0.15, 0.5/0.15 | PDB inverter |
| MP12, MP6, MP7, MP13 | pfet_01v8 | 0.5/0.15 | PD clamps of IBIAS, LEFT, RIGHT, STAGE2 to VDD |
| MN8, MN9 | nfet_01v8 | 0.5/0.15 | PD clamps of VBN, MIRROR to VSS |

Matched pairs (MN2/MN3, MP2/MP3, MP4/MP5) are separate instances. Wire loads of 2 to 5 fF are placed on every internal net.

## Power-down

With PD high, the pfet mirror gates (IBIAS, LEFT, RIGHT) are pulled to VDD and the nfet mirror gates (VBN, MIRROR) to VSS. STAGE2 is pulled to VDD, so OUT is low. The two inverters use pfet_01v8_hvt because a minimum-length pfet_01v8 leaks about 27 nA at fast_hot.

## Results

Schematic, comparator testbench (benches/comparator.sp), VTH = 0.63 V. The supply current includes the 10 uA that flows through MP0 into IBIAS and is taken with OUT high, the heavier state.

| Corner | hyst_mv | trip_up_mv | trip_dn_mv | iq_ua | ipd_na |
|---|---|---|---|---|---|
| typical | 25.2 | 12.5 | -12.5 | 17.8 | 0.03 |
| slow_cold | 23.7 | 11.7 | -11.8 | 17.8 | 0.01 |
| slow_hot | 27.5 | 13.7 | -13.7 | 17.2 | 0.07 |
| fast_hot | 23.7 | 11.8 | -11.8 | 17.7 | 2.5 |

The command is `signoff sim signoff/empiq.toml comparator --corner CORNER`. The common-mode ends were run with `--at vth=0.55,0.95` at slow_cold and fast_hot, and the hysteresis stayed between 23.2 and 23.7 mV, with at most 18.0 uA of supply current.

The testbench feeds INP from a slow VO ramp (0.1 mV/us up, then down) through the lpf cell with 1 pF on DEMOD, and INN from 0.63 V through 40 kohm. OUT drives a sky130_fd_sc_hd__buf_1. The trips are read at INP where OUT crosses half supply.

## Open points

- Ten mismatch samples at typical (`--samples 10`) gave a hysteresis of 22.7 to 29.4 mV (sigma 1.9 mV) and a rising trip of 8.5 to 16.8 mV (sigma 2.7 mV). The hysteresis spread comes from the load ratios, since the pair offset moves both trips alike. At slow_hot, 3 sigma of this spread reaches about 33 mV, so larger loads may be needed once the row is run with mismatch.
- The testbench holds VO at the low end of the ramp during power-down, whereas the OTRA pulls it to VSS. This does not change the power-down current.
