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

Matched pairs (MN2/MN3, MP2/MP3, MP4/MP5) are separate instances. The sheet held wire loads of 2 to 5 fF on every internal net until the cell was drawn, and its extraction carries the real ones now (layout-comparator.md).

## Power-down

With PD high, the pfet mirror gates (IBIAS, LEFT, RIGHT) are pulled to VDD and the nfet mirror gates (VBN, MIRROR) to VSS. STAGE2 is pulled to VDD, so OUT is low. The two inverters use pfet_01v8_hvt because a minimum-length pfet_01v8 leaks about 27 nA at fast_hot.

## Results

Schematic, comparator testbench (benches/comparator.sp), run with `signoff sim signoff/empiq.toml comparator --corner CORNER`. The testbench holds the whole analog path (demod): the bias cell gives the comparator its real VTH and IB_COMP, and the OTRA drives the lpf cell, which drives INP as it does in the macro. v1 ramps slowly from 50 to 350 mV and back with a DC carrier of 100 mV, so DEMOD sweeps through VTH at about 0.4 mV/us. FLAG_RAW drives a sky130_fd_sc_hd__buf_2, the boundary buffer of the macro. The trips are read at DEMOD where FLAG_RAW crosses half supply.

| Corner | VTH (V) | hyst_mv | trip_up_mv | trip_dn_mv |
|---|---|---|---|---|
| typical | 0.717 | 25.7 | 12.5 | -12.8 |
| slow_cold | 0.752 | 24.4 | 11.7 | -12.2 |
| slow_hot | 0.794 | 27.7 | 13.7 | -13.5 |
| fast_hot | 0.675 | 24.2 | 12.0 | -11.9 |
| slow_cold_lowrc | 0.629 | 24.6 | 12.0 | -12.1 |

With 30 mismatch samples at typical (`--samples 30`, project row hysteresis_mismatch) the hysteresis lies between 22.1 and 28.6 mV in the full run. The spread comes from the load ratios, since the pair offset moves both trips alike.

The supply and power-down currents of the comparator alone are no longer printed, because it shares its supply with the other blocks in this testbench. The power testbench holds the power-down current of the whole macro. Before this testbench was changed, the comparator alone drew 17.2 to 17.8 uA with OUT high and at most 2.5 nA in power-down (fast_hot).

## Open points

- Mismatch is sampled at typical only. At slow_hot, where the nominal hysteresis is 2 mV higher, the same spread would still stay under 35 mV, but it has not been run.
