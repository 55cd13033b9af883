# Empiq

Empiq is a hard macro for a wearable bioimpedance and ECG chip in SKY130 (1.8 V devices, VDD 1.7 to 1.9 V,
-10 to 70 C). It is a four-quadrant synchronous demodulator: the electrode voltage v1 is multiplied by a carrier
v2 of up to 1 MHz in a single-OTRA multiplier, the product is low-pass filtered at 5 kHz, and a comparator with
hysteresis raises an electrode-off flag that a small sequencer masks during wake-up.

```
 CARP,CARN ──► carrier_switch ──► adder ──GP,GN = VC ± v2──┐
                    ▲                                      ▼
 V1P,V1N ───────────┼────────────────────────────────────► core ──INP,INN──► otra ──VO──► lpf ──DEMOD──► comparator ──FLAG_RAW──► sequencer ──► FLAG
 (VCM ± v1)         │                                      ▲                  │                            ▲                          ▲   │
                    │                                      └─── VC1, VC2 ◄──  │ ◄── feedback M5, M6 ◄── VO   └── VTH       CLK, PD, CPOL ┘   │
                    └──── CPOL_N, CPOL_P (kit inverters) ◄── polarity ◄────────────────────────────────────────────────────────────────────┘
 IREF, PD ──► bias ──► VCM, VC, VC1, VC2, VCARCM, VTH, bias currents (every block)
```

The core's four triode nfet_01v8_lvt feed the OTRA's virtual grounds, which sit at VCM, and the feedback pair
gated by VC1 and VC2 closes the loop, so that vo = VO - VCM = 4 v1 v2 / (VC2 - VC1). With VC2 - VC1 = 0.25 V
the full scale is 160 mV at v1 = v2 = 100 mV, and the filtered output is 80 mV for in-phase sines.

The bias block hangs its res_high_po ladder from VC2, which a diode-connected replica of the triode devices
holds one Vgs above VCM. One matched nfet pair with the IREF diode sinks the ladder current, so VC2 - VC1 is IREF
times 25 kohm, and the triode headroom stays nearly flat from low to high resistors. VCM is driven by a source
follower, which keeps the 2 MHz ripple that VO couples into the core small. The OTRA holds its virtual grounds
at VCM with pfet-input error amplifiers on a mirrored tail, so they keep their gain when VCM falls to 0.37 V
with the resistors low.

The multiplier's own offset (about 13 mV at 3 sigma) is larger than the output of a small electrode signal, so
a polarity input CPOL swaps the carrier pair in front of the adders through a cross switch of four nfet_01v8.
The product changes sign and the offset does not, so the user forms (DEMOD(CPOL = 0) - DEMOD(CPOL = 1)) / 2,
in which the offset, the quad's v1² term and the adders' DC error cancel. The sequencer synchronises CPOL to CLK,
PD clears it, and FLAG holds while the carrier is inverted and for 128 clocks after it returns, while DEMOD
slews back through the low-pass.

A second channel on the same bias cell forms an I/Q pair (netlist/empiq_iq.spice), whose Q channel takes its
own carrier pair 90 degrees behind the I carrier. A Python model (model/), fitted at each corner to block runs
of the same circuit, carries the carrier sweep, THD and a noise estimate, and lies within 0.36 % of the
transistors on the filtered output at 1 MHz.

## Results

All figures are from the `signoff run signoff/empiq.toml` inside one `.ci/run` on a clean clone of this circuit
(verdict SIGNOFF PASS: RUN_SPEC spec items and RUN_FAULTS planted faults), taken from the table that signoff writes
(spec/table.md in its run folder). Every cell is drawn. In every testbench the seven leaf cells (core, adder, otra,
bias, carrier_switch, lpf, comparator) are simulated from their extracted layouts (Magic, capacitance only), each
transistor's fingers merged into one device, and the wires between the cells add the loads that the build writes
from the macro's extraction (netlist/wire_loads.spice). signoff still labels the rows "on the schematic", because
the kit's standard cells (the polarity inverters, the boundary buffers and, in the power testbench, the routed
sequencer) are simulated from the kit's SPICE netlists. What stays estimated: the I/Q pair's testbenches take the
single macro's wire loads, not loads from the drawn pair; the standard cells are not extracted; and no extraction
carries resistance. The model rows come from the Python model, fitted at each corner to block runs of the same
circuit. Worst case over the corners that each row names (typical, slow_cold, slow_hot, fast_hot,
slow_cold_lowrc).

| Row | Limit | Worst | Corner | Margin | Range over corners | Status |
|---|---|---|---|---|---|---|
| bandwidth (bw_mhz) | >= 4 MHz | 6.38 MHz | fast_hot | 2.38 MHz | 6.38 to 16.8 | met, extracted |
| linearity (nonlin_pct) | <= 3 % | 1.67 % | fast_hot | 1.33 % | 0.21 to 1.67 | met, extracted |
| offset (vos_mv, mean ± 3 sigma of 30) | -20 to 20 mV | -16.6 mV | typical | 3.4 mV | -16.6 to 13.8 | met, extracted |
| headroom (headroom_mv) | >= 50 mV | 75.2 mV | slow_cold | 25.2 mV | 75.2 to 94.3 | met, extracted |
| stability (pm_deg) | >= 45 deg | 60.3 deg | slow_cold_lowrc | 15.3 deg | 60.3 to 73.7 | met, extracted |
| function_typical (demod_mv) | 72 to 88 mV | 75.4 mV | typical | 3.4 mV | | met, extracted |
| function (demod_mv) | 60 to 100 mV | 64.5 mV | slow_hot | 4.5 mV | 64.5 to 92.5 | met, extracted |
| flag (flag_errors) | 0 | 0 | every corner | | | met, extracted, sequencer as RTL |
| wakeup (wake_us) | <= 2 us | 1.10 us | slow_cold_lowrc | 0.90 us | 1.02 to 1.10 | met, extracted |
| pd_current (ipd_na) | <= 200 nA | 82.8 nA | fast_hot | 117 nA | | met, extracted, routed sequencer on transistors |
| active_current (iact_ua) | <= 650 uA | 436 uA | typical | 214 uA | | met, extracted, routed sequencer on transistors |
| hysteresis (hyst_mv) | 15 to 35 mV | 28.1 mV | slow_hot | 6.9 mV | 24.1 to 28.1 | met, extracted |
| model_agreement (error_pct) | <= 5 % | 0.36 % | slow_cold | 4.64 % | 0.08 to 0.36 | met, model against extracted |
| logic_bench (failures) | 0 | 0 | typical | | | met |
| logic_bench_checks (checks) | >= 200 | 66506 | typical | | | met |
| logic_reset (unknown_outputs) | 0 | 0 | typical | | | met |
| logic_route (route_violations) | 0 | 0 | typical | | | met |
| logic_setup (setup_slack_ns) | >= 0 ns | 797.2 ns | typical | | | met, slow and fast libraries, 5 % derate |
| logic_hold (hold_slack_ns) | >= 0 ns | 0.082 ns | typical | | | met, slow and fast libraries, 5 % derate |
| bandwidth_stretch | >= 8 MHz at typical | 10.04 MHz | typical | 2.04 MHz | | met (stretch), extracted |
| thd_stretch (thd_pct) | <= 0.5 % | 0.53 % | fast_hot | -0.03 % | 0.19 to 0.53 | missed (stretch, gates nothing), model |
| flag_polarity (project) | 0 | 0 | every corner | | | met, extracted, sequencer as RTL |
| iq_in_phase_i (project) | 60 to 100 mV | 64.0 mV | slow_hot | 4.0 mV | 64.0 to 91.4 | met, I/Q pair, extracted cells |
| iq_in_phase_q (project) | 60 to 100 mV | 63.6 mV | slow_hot | 3.6 mV | 63.6 to 90.6 | met, I/Q pair, extracted cells |
| iq_crosstalk_i (project) | <= 5 mV | 1.35 mV | fast_hot | 3.65 mV | 0.93 to 1.35 | met, I/Q pair, extracted cells |
| iq_crosstalk_q (project) | <= 5 mV | 1.08 mV | slow_cold_lowrc | 3.92 mV | 0.67 to 1.08 | met, I/Q pair, extracted cells |
| flag_pd_from_zero (project) | 0 | 0 | typical | | | met, extracted, sequencer as gate netlist |
| flag_square (project) | 0 | 0 | fast_hot, square waves | | | met, extracted |
| switch_ron (project) | <= 300 ohm | 145 ohm | slow_hot | 155 ohm | 55 to 145 | met, extracted |
| otra_rin (project) | <= 300 ohm | 246 ohm | fast_hot | 54 ohm | 172 to 246 | met, extracted |
| otra_inner_stability (project) | >= 45 deg | 62.2 deg | slow_hot | 17.2 deg | 62.2 to 65.4 | met, extracted |
| wakeup_vo (project) | <= 2 us | 1.10 us | slow_cold_lowrc | 0.90 us | 1.02 to 1.10 | met, extracted |
| hysteresis_mismatch (project, 30 samples) | 15 to 35 mV | 30.9 mV | typical | 4.1 mV | 22.9 to 30.9 | met, extracted |
| gain_mismatch (project, sigma/mean of 30) | <= 0.02 | 0.0162 | typical | 0.0038 | | met, extracted |
| vcm_ripple (project) | <= 1 mV | 0.53 mV | fast_hot | 0.47 mV | 0.28 to 0.53 | met, extracted |
| vcm_driver_stability (project) | >= 45 deg | 103.7 deg | slow_hot | 58.7 deg | 103.7 to 104.9 | met, extracted |
| lpf_corner (project) | 3.5 to 7 kHz | 3.84 kHz | slow_hot | 0.34 kHz | 3.84 to 6.34 | met, model bench's AC run, extracted |
| lpf_corner_typical (project) | 4.5 to 5.5 kHz | 4.77 kHz | typical | 0.27 kHz | | met, model bench's AC run, extracted |
| chopped_offset (project, sigma of 30) | <= 0.333 mV (3 sigma <= 1 mV) | 0.095 mV | typical | 0.238 mV | | met, 3 sigma 0.28 mV against the 0.5 mV aim |
| chopped_small_signal (project, 30 samples) | 3.2 to 4.8 mV | 3.62 mV | typical | 0.42 mV | 3.62 to 4.10 | met, extracted |
| chopped_function (project) | 60 to 100 mV | 66.2 mV | slow_hot | 6.2 mV | 66.2 to 93.7 | met, extracted |
| polarity_gain_match (project) | <= 1 % | 0.57 % | fast_hot | 0.43 % | 0.06 to 0.57 | met, extracted |

The drawn cells and the two tops are signed off alone in the same `.ci/run` (`make test`), each with zero DRC
errors in the kit's KLayout deck and in Magic's rules, an LVS match and rows of its own on its extraction:

| Configuration | Cell | Area (um²) | Wiring (fF) | Row | Limit | Figure (corners) |
|---|---|---|---|---|---|---|
| signoff/core.toml | core | 1,184 | 380 | feedback_gm | 40 to 48 uS at typical | 44.7 uS |
| signoff/adder.toml | adder | 1,659 | 199 | follower_bandwidth | >= 40 MHz | 92.2 to 107.3 MHz |
| signoff/otra.toml | otra | 25,490 | 2,575 | input_resistance | <= 300 ohm | 156 to 192 ohm |
| signoff/bias.toml | bias | 26,785 | 1,194 | vcm_follower_stability | >= 45 deg | 104.3 to 104.7 deg |
| signoff/carrier_switch.toml | carrier_switch | 189 | 32 | switch_on_resistance | <= 300 ohm | 74 to 129 ohm |
| signoff/lpf.toml | lpf | 24,335 | 949 | corner | 3.5 to 7 kHz | 3.74 to 5.78 kHz |
| signoff/comparator.toml | comparator | 3,108 | 403 | hysteresis_block | 15 to 35 mV | 24.3 to 26.1 mV |
| signoff/empiq_macro.toml | empiq (macro) | 226,644 | 7,326 | macro_bandwidth | >= 8 MHz at typical | 10.02 MHz, extracted macro |
| signoff/empiq_iq_macro.toml | demod_iq (I/Q top) | 314,765 | 11,653 | iq_macro_bandwidth_i, _q | >= 8 MHz at typical | 10.18 and 10.21 MHz, extracted top |

The leaf configurations run at typical, slow_cold and fast_hot (the core at typical) on Magic's extraction as it
writes it; the macro's LVS takes the flattened macro against the leaf netlists and the flow's routed sequencer
(netgen: "Circuits match uniquely"), and its rebuilt check holds netlist/wire_loads.spice to the one written from this
extraction.

The planted faults are caught: fault_circuit (comparator cross-coupled loads 32 um wide for 23, in the schematic
and the layout) by hysteresis, fault_circuit_model (low-pass segments at W=1.41 for 0.69, in both) by
lpf_corner_typical on the model bench, fault_switch (a gate label of the drawn carrier switch on CPOL_P for
CPOL_N) by chopped_function, fault_logic (a mask one clock short) and fault_logic_hold (a hold one clock short) by
logic_bench, and fault_layout (a unit of M3 on the wrong electrode bus) by the core's LVS.

The whole of `.ci/run` on a clean clone took 18.4 minutes on 8 cores (1106 s, `make typ` included; the main
sign-off's spec part 913 s and its faults 78 s), and 16.9 minutes (1012 s) in a second clean-clone run after
the documents were written and 17.6 minutes (1054 s) in a third after the layout helpers were shared, with
every figure the same in both. The longest testbenches are system (one run at one corner takes
about 4 minutes with eight runs side by side) and polarity_flag. Magic writes each finger of a transistor as a
device, so the benches simulate each drawn transistor cell with its fingers merged into one device, which
signoff matches against the schematic and checks against Magic's capacitance (doc/notes/ci-time-drawn-cells.md);
with the fingers as written, the same CI took 24 minutes. The filtered output at slow_hot (64.5 mV, and 63.6 mV
in the I/Q pair) sits under 5 mV above its limit, because the gain follows res_high_po and the resistors are high
there. The offset row moved from -12.9 to 9.4 mV to -15.8 to 16.2 mV when the carrier switch and its inverters
were added, because their devices take mismatch draws that went to other devices before (doc/notes/carrier-polarity.md),
and is -16.6 to 13.8 mV with every cell extracted. The crossings outside CI are recorded in doc/crossings.rst and
summarised in doc/notes/crossings.md; they were run before the four last cells were drawn and are not rerun here.
doc/datasheet.md is the macro's datasheet, with its curves.

Every row that is not met, and every part of the specification that is not built yet, is listed in
signoff/pending with its reason. Only a final line of SIGNOFF PASS from `signoff run` is a sign-off.

## Use

On a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make typ` | installs the Python packages, builds the netlists, the sequencer and the drawn cells, then runs the whole circuit with a 1 MHz carrier at typical and prints demod_mv and flag_errors |
| `make layout` | draws every leaf cell (core, adder, otra, bias, carrier_switch, lpf, comparator) with Magic, runs the sequencer's stock flow, draws the macro top and the I/Q pair's top, writes the wire loads from the macro's extraction, and signs off each leaf and both tops alone: DRC, LVS, extraction and their own rows, four runs at a time |
| `make macro` | draws the two tops and signs off only them |
| `make wire-loads` | copies the wire loads written from the macro's extraction over netlist/wire_loads.spice, after a change of the top-level wiring |
| `make test` | builds everything and the layout, runs the project's tests (pytest, a short RTL run) and `signoff run signoff/empiq.toml` |
| `make crossings` | runs each block's testbench at the crossings outside CI, and the long system and offset runs, and writes doc/crossings.rst |
| `make model CORNER=ss` | runs the model bench at every locked corner of the process named, and prints the demodulated output and ripple for carriers from 10 kHz to 1 MHz (with transistor points at 10 kHz, 100 kHz and 1 MHz), THD and the noise estimate, and writes doc/datasheet-carrier-ss.png |
| `make datasheet` | makes the datasheet's plots from named runs (the model bench at the five corners, system, comparator and polarity_flag at typical, and `make model CORNER=tt`) |
| `make logic` | runs the sequencer's self-checking testbench, its reset test and the stock flow on sky130hd outside signoff |

`signoff sim signoff/empiq.toml BENCH --corner typical` runs one testbench at one corner while designing.
`.ci/run` installs the system packages, checks for the tools, builds with `make -j 4 build drawn macro-views`,
then runs `make typ` beside `make test`, and prints signoff/pending.

## Tools

The project needs, on the PATH:

- `signoff`, the project's sign-off command, which runs the testbenches at the corners and holds each figure to
  the locked limits in signoff/empiq.limits.toml;
- ngspice 45 with XSPICE d_cosim and the Icarus shim (ivlng), xschem, Yosys with read_slang, Icarus Verilog;
- Magic, Netgen and KLayout for the layout and its sign-off;
- OpenROAD, OpenSTA (sta) and OpenROAD-flow-scripts at $FLOW_HOME (/opt/orfs/flow unless set) for the sequencer's
  flow, whose sky130hd platform also gives the standard cells' GDS for the macro top;
- the SKY130 kit (sky130A) at $PDK_ROOT, including sky130_fd_sc_hd;
- Python 3 with pip. The packages in requirements.txt (numpy, scipy, pytest, matplotlib) are installed by every
  make target that runs Python, so on a fresh machine `make typ` and `make test` are the whole set-up.

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V | |
| IREF | input | 10 uA into the pin | sunk by a diode-connected nfet, path opened in power-down, so the pin rises to the reference's rail |
| PD | input | CMOS, high = power-down | asynchronous. Hold high while the supply ramps, because PD is what clears the sequencer; with PD low from power-up, FLAG is undefined until the hold counter has run out (up to 255 CLK periods) |
| CLK | input | CMOS, 1 MHz | sequencer clock, gated inside in power-down. FLAG is synchronous to it and holds while it stops |
| V1P, V1N | input | VCM ± v1, abs(v1) up to 100 mV in range | driven from at most 100 ohm |
| CARP, CARN | input | VCARCM ± v2, abs(v2) up to 100 mV | 10 kHz to 1 MHz, driven from 1 kohm |
| VCM | output | 0.45 V | no DC load, at most 5 pF |
| VCARCM | output | about VC - Vsg | buffered, no DC load, at most 5 pF |
| DEMOD | output | VCM + filtered vo | no DC load, at most 1 pF |
| FLAG | output | CMOS | low in power-down and for the mask of 32 clocks, held while the carrier is inverted and for 128 clocks after |
| CPOL | input | CMOS, high = inverted carrier | synchronised to CLK with two flip-flops, cleared by PD |

## Contents

| Folder | Contents |
|---|---|
| xschem/ | leaf cells drawn with wires: otra, core, adder, bias, lpf, comparator and carrier_switch |
| netlist/ | hand-written SPICE above the leaf cells: demod (bias and one channel), empiq (demod, sequencer and boundary cells), empiq_iq (the I/Q pair on one bias), the sequencer's d_cosim wrapper, which takes the RTL or the gate netlist, and wire_loads.spice, the benches' inter-cell wire loads, generated by make from the macro's extraction and committed |
| model/ | the behavioural model (Python with numpy and scipy), its fit to block runs, the model bench and `make model` |
| flow/ | the sequencer's stock OpenROAD flow on sky130hd and its timing at the slow and fast libraries |
| rtl/ | the wake-up sequencer in SystemVerilog |
| layout/ | one Magic Tcl script for each leaf cell, the row, spine and capacitor helpers that otra, bias and comparator share (rows.tcl), the macro body (macro.tcl) and its two tops (empiq.tcl, empiq_iq.tcl), the pin reader that turns a GDS into Tcl, and the script that renders the views in doc/ |
| scripts/ | sequencer synthesis, netlist conversion to SPICE, the wire-load writer, the testbench measurements, the sequencer's logic benches, the crossings recorder and the datasheet plots |
| crossings/ | the scratch corners of the crossings, used only by `make crossings` |
| benches/ | ngspice testbenches |
| signoff/ | sign-off configurations (empiq, one for each leaf cell, empiq_macro and empiq_iq_macro), the locked limits and the pending list |
| tests/ | pytest cases for the measurements, the model, the schematics and the Python imports, the sequencer's testbenches, inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet with its plots, design review table, crossings record, layout views and engineering notes, one for each design failure |

The core has two ports that the architecture's port list leaves out: VCM, the body of its isolated p-well, and
VDD, which ties the deep n-well under it.
