# Empiq datasheet

Empiq is a synchronous demodulator for a wearable bioimpedance and ECG chip, built as a hard macro in SKY130 on
1.8 V devices. The electrode voltage v1 is multiplied by a carrier v2 of 10 kHz to 1 MHz in a single-OTRA
four-quadrant multiplier, so that vo = VO - VCM = 4 v1 v2 / (VC2 - VC1), with a full scale of 160 mV at
v1 = v2 = 100 mV. The product is low-pass filtered at about 5 kHz to DEMOD, and a comparator with hysteresis
raises an electrode-off flag, which a small sequencer masks for 32 clock periods after each wake-up. A polarity
input CPOL swaps the carrier in front of the multiplier, so that the difference of two readings cancels the
macro's own offset. A second channel on the same bias cell gives an I/Q pair.

Every cell is drawn in Magic: the multiplier core, the carrier adders, the OTRA, the bias, the low-pass, the
comparator and the carrier switch, each signed off alone, and the macro top with the boundary cells and the
sequencer's routed GDS. Every testbench simulates the leaf cells from their extracted layouts (capacitance only),
with the wiring between them added from the macro's extraction. The I/Q pair is drawn as a second top from the
same cells.

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V | |
| IREF | input | 10 uA into the pin | sunk by a diode-connected nfet; the path opens in power-down, so the pin rises to the reference's rail |
| PD | input | CMOS, high = power-down | asynchronous. Hold high while the supply ramps, because PD is what clears the sequencer; with PD low from power-up, FLAG is undefined until the hold counter has run out (up to 255 CLK periods) |
| CLK | input | CMOS, 1 MHz | sequencer clock, gated inside in power-down. FLAG is synchronous to it and holds while it stops |
| V1P, V1N | input | VCM ± v1, abs(v1) up to 100 mV in range | driven from at most 100 ohm |
| CARP, CARN | input | VCARCM ± v2, abs(v2) up to 100 mV | 10 kHz to 1 MHz, driven from 1 kohm |
| VCM | output | 0.45 V at typical | no DC load, at most 5 pF |
| VCARCM | output | about VC - Vsg | buffered, no DC load, at most 5 pF |
| DEMOD | output | VCM + filtered vo | no DC load, at most 1 pF |
| FLAG | output | CMOS | low in power-down and for the mask of 32 clocks, held while the carrier is inverted and for 128 clocks after |
| CPOL | input | CMOS, high = inverted carrier | synchronised to CLK with two flip-flops, cleared by PD |

The I/Q pair (netlist/empiq_iq.spice) has one V1P/V1N pair, the carrier pairs CARP_I/CARN_I and CARP_Q/CARN_Q,
the polarity inputs CPOL_I and CPOL_Q, and DEMOD_I, DEMOD_Q, FLAG_RAW_I and FLAG_RAW_Q. It has no sequencer, so
CPOL_I and CPOL_Q are logic levels that the integrator synchronises.

## Layout

The macro measures 429.7 um by 527.4 um (226,644 um²). Every pin is labelled on metal at its edge. Heights are
from the macro's lower-left corner.

| Pin | Edge | Layer | Height (um) |
|---|---|---|---|
| VSS | left | met3, 2 um wide | 222.75 |
| CARP, CARN | left | met3 | 225.95, 227.15 |
| V1P, V1N | left | met3 | 235.55, 236.75 |
| VCM | left | met3 | 243.95 |
| IREF | left | met3 | 247.55 |
| VCARCM | left | met3 | 248.75 |
| VDD | left | met4, the supply ring's outer side, 3 um wide | whole height |
| PD | right | met3 | 242.75 |
| CPOL, CLK | right | met3 | 252.35, 253.55 |
| FLAG | right | met3 | 258.35 |
| DEMOD | right | met3 | 261.95 |

The supplies form a ring around the macro, VSS inside and VDD outside, on met3 and met4. The macro uses met1 to
met4 and, over the sequencer, met5. The I/Q pair's top measures 581.0 um by 541.8 um (314,765 um²).

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.7 | 1.8 | 1.9 | V |
| Temperature | -10 | 27 | 70 | C |
| IREF | | 10 | | uA |
| Electrode signal abs(v1), in range | | | 100 | mV |
| Carrier abs(v2) | | 100 | 100 | mV |
| Carrier frequency | 0.01 | | 1 | MHz |
| CLK frequency | | 1 | | MHz |

Every figure below holds over five corners, except where its row names fewer: typical (tt, 1.8 V, 27 C),
slow_cold (ss, 1.7 V, -10 C, resistors and capacitors high), slow_hot (ss, 1.7 V, 70 C, high), fast_hot (ff,
1.9 V, 70 C, low) and slow_cold_lowrc (ss, 1.7 V, -10 C, low).

## Electrical characteristics

Min and max are taken over the five corners, typ at typical. Source says where a figure comes from.
"Extracted" means a run in which every leaf cell comes from its extracted layout (Magic, capacitance only, with
each transistor's fingers merged into one device) and the wires between the cells carry the loads written from
the macro's extraction; only the kit's standard cells are their SPICE netlists (signoff labels such runs "on the
schematic" for that reason). "Extracted macro" means the flattened extraction of the whole macro. "Model" means
the Python model, fitted at each corner to block runs of the same circuit.

Run A is the full sign-off, the `signoff run signoff/empiq.toml` inside `.ci/run` on a clean clone of the circuit
of this datasheet (verdict SIGNOFF PASS, 40 of 40 spec items, 5 of 5 planted faults caught). Every figure in the
table comes from run A, except the chopped residual of DC errors, which comes from run C, the polarity
testbench alone with those errors applied (`signoff sim signoff/empiq.toml polarity --corner
typical,slow_cold,slow_hot,fast_hot,slow_cold_lowrc --samples 0 --at v1dc=0.01 --at v2dc=0.005`), less run A's
chopped output at the same corner. The comparator trips come from run D, the bias and comparator testbenches
alone at each of the five corners (`signoff sim signoff/empiq.toml bias --corner C -j 1 --samples 0`, and the
same for comparator): VTH - VCM from the bias testbench plus the trip about VTH from the comparator testbench,
whose hysteresis gives run A's minimum, typical and maximum (24.1, 25.7 and 28.1 mV). The rows marked
"extracted macro" and "extracted I/Q top" come from the configurations signoff/empiq_macro.toml and
signoff/empiq_iq_macro.toml, signed off in the same `.ci/run`.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Multiplier bandwidth, -3 dB | carrier port, v1 = 100 mV DC | 6.38 | 10.04 | 16.8 | MHz | extracted |
| Multiplier bandwidth, -3 dB, whole macro | as above, sequencer static | | 10.02 | | MHz | extracted macro, typical only |
| Nonlinearity | v1 over ±100 mV, v2 = 100 mV, share of 160 mV | 0.21 | 0.21 | 1.67 | % | extracted |
| Demodulated output DEMOD - VCM | v1 = v2 = 100 mV in phase, 1 MHz | 64.5 | 75.4 | 92.5 | mV | extracted |
| Gain against 4 v1 v2 / (VC2 - VC1) | DC sweep of v1 | -6.1 | -5.2 | -4.5 | % | model |
| Output offset, mean ± 3 sigma | v1 = v2 = 0, 30 mismatch samples | -16.6 | | 13.8 | mV | extracted, typical only |
| Gain spread, sigma over mean | 30 mismatch samples, exact 10 uA IREF | | 0.0162 | | | extracted, typical only |
| OTRA loop phase margin | | 60.3 | 67.4 | 73.7 | deg | extracted |
| Triode headroom, least Vgs - Vt - Vds | slow corners, v1 over ±100 mV | 75.2 | | 94.3 | mV | extracted |
| OTRA input resistance | 2 MHz | 172 | 187 | 246 | ohm | extracted |
| OTRA pole (closed loop) | | 6.38 | 10.04 | 16.8 | MHz | model |
| Low-pass corner, -3 dB | DEMOD over VO | 3.84 | 4.77 | 6.34 | kHz | extracted |
| Wake-up, PD falling to VO within 1.6 mV | DC inputs, slow corners | 1.02 | | 1.10 | us | extracted |
| Power-down supply current | fast_hot only, with IREF's pin current | | | 82.8 | nA | extracted, routed sequencer on transistors |
| Active supply current | typical, carrier and v1 applied | | 436 | | uA | extracted |
| Comparator hysteresis | on its real sources | 24.1 | 25.7 | 28.1 | mV | extracted |
| Comparator hysteresis, mismatch | 30 samples | 22.9 | | 30.9 | mV | extracted, typical only |
| Comparator upper trip, DEMOD - VCM | DEMOD rising, FLAG_RAW rises | 272.7 | 276.6 | 289.5 | mV | extracted, run D |
| Comparator lower trip, DEMOD - VCM | DEMOD falling, FLAG_RAW falls | 248.5 | 251.6 | 262.0 | mV | extracted, run D |
| VCM ripple, peak to peak | 1 MHz carrier, 5 pF on VCM | 0.28 | 0.43 | 0.53 | mV | extracted |
| VCM follower phase margin | 5 pF and no user capacitor | 103.7 | 104.4 | 104.9 | deg | extracted |
| THD of vo, the model's from its static terms | v1 = 100 mV at 100 kHz, v2 = 100 mV | 0.19 | 0.19 | 0.53 | % | model |
| Input noise density, estimate | referred to v1, v2 = 100 mV DC, 1 kHz | 335 | 427 | 539 | nV/rtHz | model, from .noise |
| Output noise at DEMOD, estimate | 10 Hz to 5 kHz | 37.0 | 43.9 | 56.8 | uV rms | model, from .noise |
| Model against transistors | demodulated output, 1 MHz | 0.08 | 0.23 | 0.36 | % | model and extracted |
| Electrode-off mask | from PD falling | | 32 | | CLK periods | RTL |
| Carrier switch on-resistance | worst path at VCARCM ± 100 mV | 55.4 | 60.3 | 145 | ohm | extracted |
| Chopped output (D0 - D1) / 2 | v1 = 5 mV in phase, v2 = 100 mV, 1 MHz | 3.30 | 3.83 | 4.64 | mV | extracted |
| Chopped output, 3 sigma about the mean | as above, 30 mismatch samples | | 0.28 | | mV | extracted, typical only |
| Chopped output (D0 - D1) / 2 | v1 = v2 = 100 mV in phase, 1 MHz | 66.2 | 76.9 | 93.7 | mV | extracted |
| Gain match of the two polarities | abs((D0 - Dz) + (D1 - Dz)) / (D0 - D1), v1 = v2 = 100 mV | 0.06 | 0.06 | 0.57 | % | extracted |
| Chopped residual of DC errors | electrode offset 10 mV, carrier pair imbalance 5 mV, single-sided | 0.67 | 0.78 | 1.00 | mV | extracted, run C |
| FLAG hold after CPOL returns to 0 | | | 128 | | CLK periods | RTL |

FLAG detects an in-phase product above the upper trip. It is shown for an electrode-off input of v1 = 400 mV in
phase with a 100 mV carrier (system testbench, row flag); a smaller electrode-off signal is not covered.

The power-down row holds at fast_hot, where the specification sets it. The kit's ss model of pfet_01v8_hvt makes
the sequencer's dlygate4sd3 hold buffers leak far more at the slow corners, so the power-down current there is
much higher than this row and is not given here.

The model's THD meets the specification's stretch aim of 0.5 % at four corners and misses it at fast_hot
(0.53 %); the stretch row gates nothing. The model takes its terms from DC sweeps, so it leaves out distortion
that grows with the frequency of v1, and the macro's THD at 100 kHz is higher than this row, chiefly second
harmonic.

The noise figures are estimates. ngspice has no periodic noise analysis and its devices are silent in a
transient run, so the density comes from a .noise run with v2 held at 100 mV DC and is carried by the model. Below
the filter corner it is mostly the OTRA's flicker noise, which a running carrier does not move. The poly resistors
make 14 % to 17 % of the output noise in that run.

### I/Q pair

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| In-phase output, I channel | v1 in phase with the I carrier, 1 MHz | 64.0 | 74.5 | 91.3 | mV | extracted |
| In-phase output, Q channel | v1 in phase with the Q carrier, 1 MHz | 63.6 | 74.0 | 90.6 | mV | extracted |
| Crosstalk, I channel | v1 in phase with the Q carrier | 0.93 | 1.09 | 1.35 | mV | extracted |
| Crosstalk, Q channel | v1 in phase with the I carrier | 0.67 | 0.90 | 1.08 | mV | extracted |
| VCM ripple, both channels running | 5 pF on VCM | 0.38 | 0.57 | 0.69 | mV | extracted |
| Active supply current of the pair | | 715 | 741 | 754 | uA | extracted |
| Multiplier bandwidth of each channel, -3 dB | drawn I/Q top | | 10.18, 10.21 | | MHz | extracted I/Q top, typical only |

### Carrier polarity

With CPOL low the carrier reaches the adder as applied, and with CPOL high CARP and CARN are swapped. The
product changes sign and the macro's offset does not, so a reading is taken in each polarity and

    signal = (DEMOD(CPOL = 0) - DEMOD(CPOL = 1)) / 2

which removes the offset, the quad's v1² term and the adders' DC error. In the I/Q pair, CPOL_I and CPOL_Q give
the four quadrants 0, 90, 180 and 270 degrees.

A two-phase measurement runs as follows:

1. Set CPOL low. The sequencer takes it at the second rising CLK edge. DEMOD then settles with the low-pass
   time constant, 25 to 41 us over the corners (lpf_corner, 3.84 to 6.34 kHz), and is within 0.1 % of its step
   seven time constants later. Read D0 at least 290 us after the CPOL edge.
2. Set CPOL high and read D1 after the same wait.
3. Form (D0 - D1) / 2.

The 290 us wait comes from the filter's time constant and the 0.1 % settling, not from a run of its own. The
testbenches read VO's mean instead, which is DEMOD's DC value, once the loop has settled.

Chopping keeps a DC product of an electrode offset v1dc and a DC imbalance v2dc of the carrier pair,
4 v1dc v2dc / (VC2 - VC1), because the switch swaps the imbalance with the carrier. For an electrode offset of
10 mV and an imbalance of 5 mV (single-sided) it is 0.8 mV on paper and 0.67 to 1.00 mV in run C, as large as a
0.9 mV electrode signal. It must be kept small at the electrode amplifier or in the carrier source.

FLAG is judged only in the normal polarity. The sequencer holds it while the synchronised CPOL is high and for
128 CLK periods after it returns to 0, because DEMOD slews back through the low-pass. FLAG rises at the 131st
rising CLK edge after CPOL falls if the electrode came off while CPOL was high, so the electrode-off latency in
the inverted polarity is the time CPOL stays high plus 131 us at 1 MHz. A CPOL pulse shorter than a clock is
taken only if it spans a rising edge, and then gives one clock of inverted carrier and a full hold. With CLK
stopped, the polarity and FLAG both hold.

### Sequencer

FLAG rises at the 35th rising CLK edge after PD falls if FLAG_RAW is high by then: two edges for the release
synchroniser, 32 counted periods and the flag register. After a wake-up DEMOD rises through the low-pass, so at
a slow corner FLAG can rise later: at slow_hot, with the electrode off (v1 = 400 mV in phase), it rises 62.3 us
after PD falls, at the 63rd rising CLK edge, in run E (the system testbench alone, `signoff sim
signoff/empiq.toml system --corner slow_hot -j 1 --samples 0`, extracted, sequencer as RTL, FLAG read at half
supply in the testbench's table). Afterwards FLAG follows FLAG_RAW two edges after each sample, except in the
polarity hold above. The self-checking testbench makes 66506 checks with no failure, no output is unknown after
reset on the RTL or the gate netlist, and the stock flow on sky130hd routes 102 cells with no violation, with
797.2 ns of setup slack and 0.082 ns of hold slack at the worse of the slow and fast libraries with a 5 % derate.

Two Verilog views of the sequencer can run under d_cosim. The RTL clears its registers on the rising edge of
PD, so a simulation that holds PD high from time zero must give it an edge after time zero, as a power-on reset
does. Without one the RTL's registers stay unknown and FLAG never rises with the electrode off. The gate netlist
on the kit's cell models (build/rtl/wake_sequencer_gates.vvp) clears at the level of PD and needs no edge. Row
flag_pd_from_zero runs that case on the gate netlist with no wrong or unknown sample. On silicon PD clears the
registers at its level.

## Curves

The plots come from `make datasheet` (scripts/datasheet_plots.py): the model bench at the five corners
(`--out build/datasheet/model`), system, comparator and polarity_flag at typical (`--out build/datasheet/typical`), and
`make model CORNER=tt`.

DC transfer at typical, from the model bench's DC sweeps (extracted):

![DC transfer](datasheet-dc.png)

Multiplier response at the carrier port, from the model bench's AC runs at the five corners (extracted). The
4 MHz limit is the dotted line:

![Bandwidth](datasheet-bandwidth.png)

Demodulated output and its ripple against carrier frequency at typical, from the model, with transistor points
at 10 kHz, 100 kHz and 1 MHz (extracted):

![Carrier sweep](datasheet-carrier-tt.png)

Wake-up with the electrode off at typical, from the system testbench (extracted). FLAG stays low for the mask and
rises 35 CLK edges after PD falls:

![Wake-up](datasheet-wakeup.png)

Polarity changes at typical, from the polarity_flag testbench (extracted, sequencer as its RTL). CPOL is high
from 40 to 100 us with the electrode on, pulses for 300 ns across a clock edge at 240 us, is high from 250 to
360 us while the electrode comes off at 260 us, and is high again from 520 to 590 us. FLAG holds through each
inversion and the 128 clocks after it, and rises 130 us after the return at 360 us:

![Polarity](datasheet-polarity.png)

Comparator hysteresis at typical, from the comparator testbench on its real sources (extracted):

![Hysteresis](datasheet-hysteresis.png)

Drawn cells, rendered from the GDS that `make layout` writes:

| Core | Adder | OTRA | Carrier switch |
|---|---|---|---|
| ![core](layout-core.png) | ![adder](layout-adder.png) | ![otra](layout-otra.png) | ![carrier switch](layout-carrier_switch.png) |

| Bias | Low-pass | Comparator |
|---|---|---|
| ![bias](layout-bias.png) | ![low-pass](layout-lpf.png) | ![comparator](layout-comparator.png) |

The macro, with the routing channel between its two rows (met4 and the ring's sides are not shown):

![macro](layout-empiq.png)

## Limits of this datasheet

- The filtered output at slow_hot (64.5 mV) sits 4.5 mV above its lower limit, because the gain follows
  res_high_po and the resistors are high there. A mismatch sample can take a channel of the I/Q pair under
  60 mV at slow_hot (design review case 27).
- Offset, gain spread, hysteresis spread and the chopped output's spread are sampled at typical only.
- The offset moved from -12.9 to 9.4 mV to -15.8 to 16.2 mV (mean ± 3 sigma of 30 samples) when the carrier
  switch was added, because its devices take mismatch draws that went to other devices before, and is -16.6 to
  13.8 mV with every cell extracted. It is inside 20 mV but above the 15 mV that the offset budget aims at.
- The kit's standard cells (the polarity inverters, the boundary buffers, the sequencer) are simulated from the
  kit's SPICE netlists, not from an extraction.
- The crossings outside CI (doc/crossings.rst) were run before bias, lpf, comparator and carrier switch were drawn,
  and have not been run again on their extractions.
- The I/Q pair has no sequencer, so its FLAG_RAW outputs are not masked or held. Its testbenches take the single
  macro's wire loads for each channel and twice its bias lines' loads, not loads from the drawn pair.
- No transient runs on the whole extracted macro: its sequencer on transistors needs a 0.5 ns step to count.
  The macro's own row is its bandwidth at typical with the sequencer static, and every other figure comes from
  the leaf extractions with the macro's wire loads.
- No RC extraction was run. The extracted figures carry capacitance only.
- The noise figures are estimates, as above.
