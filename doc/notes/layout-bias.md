# Bias layout

The bias block is drawn by layout/bias.tcl with the kit's generators, in the manner of the otra. Devices are unit instances in rows. Each row carries its own met2 tracks, gate tracks above the devices and source and drain tracks over the strips, with a tap strip below. The tracks of a net are joined by a met3 spine in one of two side channels, and every port's spine ends in a met2 pad on the top edge.

![bias](../layout-bias.png)

The view is rendered from build/layout/bias.gds with `$PYTHON_EXE layout/render.py GDS PNG 700`.

## Floor plan

From top to bottom:

| Row | Devices | Units |
|---|---|---|
| 1 | MPUPIR, MPUPB, MINVP, MPG, MPN, MPL, MPB, MPL, MPTAIL | PB copies in 8 um fingers (L = 1), MPL as two 8-finger halves around MPB, the PD switches at the left end |
| 2 | MPIR, MPI, MFR, MPINP, MPINN | each in the n-well inside its own guard ring |
| 3 | MPDVG, MVR, MVF, MSF, MCAS, MPDVCM, MPDVC1 | MVF as two 4 x 15/0.5 units, MVR 2 x 15/0.5, MSF 2 x 15.5/2 |
| 4 | MNI1..4, MNO, MNA, MNC, MNCD, MNOQ, MNAQ, MNCQ, MNR1..4 | NC mirror, 5/2, each four-high stack as one four-finger device |
| 5 | MINVN, MPDNG, MPDNC, MNMIR, MNOUT, MPDREP, MPDMIR, MPDCAR | VCARCM mirror and the nfet switches |
| 6 | MSWREF, MREF, MSINK, MNP | common centroid D R S P P S R D, 10/8 units |
| 7 | MREP | between two dummies in an isolated p-well |
| 8 | RPB, RT1..RT15, ladder, RV1..RV6 | res_high_po strips, W = 1, lower ends level |
| 9 | CVG, CCAR | MIM, both plates brought up on met4 to the band above |

- The PB copies MPB, MPL, MPG, MPN and MPTAIL are all built from 8 um fingers, the width that divides both 40 and 128 um. With 20 and 16 um fingers the extracted VC2 came out 11 mV above the schematic, from the model's dependence on finger width (note Bias layout: PB mirror finger width).
- The four-high stacks MNI1..4 and MNR1..4 are each drawn as one four-finger device whose inner strips are the stack nodes. They are left unwired, and the extraction gives the same four devices in series as the schematic.
- RPB is two 91.8 um halves in series, joined at the lower end. The VTH string is a serpentine of fifteen 106.47 um strips joined at alternate ends, with VTH taken from the link between RT11 and RT12. RV1 to RV6 follow the same pattern.
- The cell is 108.2 x 247.5 um. The resistor band sets most of the height, since the VTH strips are 106 um long.

## Matching

- The ladder is D B1 A1 B2 A2 B3 D. A1 and A2 share their centroid with B1, B2 and B3, and the links between the segments run on met2 tracks above and below the band. The dummies have both ends on VSS, so LVS drops them.
- MREF, MSINK and MNP are two 10/8 units each in the order D R S P P S R D, so all three share one centroid. The end dummies have source, drain and gate on VSS.
- MREP sits between two dummies of its own size (nfet_01v8_lvt 3.3/6) in a p-well over a deep n-well, as the core draws its triode devices. The p-tap below the row is the body, VCM, and the dummies are shorted to it by their tracks.
- MPINP and MPINN stand side by side with their strips mirrored. Each has its own n-well tied to TAIL.

## Wells

Row 1 sits in one n-well at VDD with an n-tap strip below it. MPIR and MPI have their rings tied to VDD, MFR to VC and the input pair to TAIL. Rows 2 to 6 have p-tap strips at VSS below them.

The deep n-well's ring is tied to VDD by met1 along its lower side, so no floating node is extracted. The p-well to deep n-well capacitance lands between VCM and VDD (38.6 fF, wiring included).

## Ports

Every port is a met2 pad on the top edge, 0.8 x 1.0 um (VDD and VSS 2.0 x 1.0 um), 2 um apart centre to centre. A met2 stub joins each pad to its spine, and the spines stop 1.3 um below the pads. The cell has no met5, and its met3 and met4 stay more than 1 um from every pad.

| Port | Layer | Edge | x of the pad centre (um, from the left edge) |
|---|---|---|---|
| VSS | met2 | top | 1.1 |
| VC1 | met2 | top | 3.1 |
| VCM | met2 | top | 5.1 |
| VTH | met2 | top | 7.1 |
| IREF | met2 | top | 9.1 |
| PD | met2 | top | 11.1 |
| VC | met2 | top | 13.1 |
| VC2 | met2 | top | 15.1 |
| VDD | met2 | top | 17.1 |
| VCARCM | met2 | top | 95.1 |
| IB_OTRA | met2 | top | 97.1 |
| IB_ADDER | met2 | top | 99.1 |
| IB_COMP | met2 | top | 101.1 |
| IB_OTRA_Q | met2 | top | 103.1 |
| IB_ADDER_Q | met2 | top | 105.1 |
| IB_COMP_Q | met2 | top | 107.1 |

PB, VG and VCARREP carry met2 labels on their tracks, not ports, for the testbenches that read or drive them.

## Schematic and testbenches

The wire loads CPDB, CPB, CNG and CNC have left xschem/bias.sch. The extraction gives these nets 29.9 fF (PDB), 98.1 fF (PB), 68.5 fF (NG) and 94.5 fF (NC) in place of 5 to 10 fF.

benches/bias.sp read the threshold of MREP and the Vdsat of MPL by device name, and benches/dc_v1.sp the Vdsat of MPL. Both now read them from replica devices in the testbench, of the same model and size (with the schematic's nrd and nrs), whose terminals copy VC2, VCM, PB and VDD through voltage-controlled sources. On the schematic the replicas give exactly the figures of the old probes (vc1_ov_mv 296.03 and feed_margin_mv 267.15 at typical).

## Sign-off

`signoff run -j 1 signoff/bias.toml` ends SIGNOFF PASS.

| Check | Result |
|---|---|
| drc | no violation (KLayout deck and Magic full rules) |
| lvs | 77 devices and 16 ports match |
| pex | 1194 fF of wiring capacitance, 201 fF of it between VDD and VSS |
| area | 26785 um² (108.2 x 247.5 um) |
| vcm_follower_stability (bias.vcm_pm_deg) | 104.3 to 104.7 deg, limit 45 deg |

The row's testbench is benches/bias.sp, the bias cell alone with an ideal reference mirror, 5 pF on VCM and VCARCM, kit devices as the core, comparator and current loads. It reads the VCM follower's loop from its gate, with 5 pF and with no user capacitor on VCM, and takes the lower margin.

Figures from `signoff sim signoff/bias.toml bias --corner C -j 1`, with `--schematic` for the schematic column:

| Figure | Corner | Schematic | Extracted |
|---|---|---|---|
| vcm_pm_deg | typical | 103.8 | 104.4 |
| vcm_pm_deg | slow_cold | 103.7 | 104.3 |
| vcm_pm_deg | fast_hot | 104.1 | 104.7 |
| vcm_ugf_mhz | typical | 28.5 | 27.1 |
| pm_deg (VCARCM buffer) | typical | 81.8 | 81.0 |
| settle_us | typical | 0.75 | 0.81 |
| settle_us | slow_cold | 0.83 | 0.90 |
| settle_us | fast_hot | 0.69 | 0.74 |
| vc2_v | typical | 1.4392 | 1.4458 |
| vc1_ov_mv | typical | 296.0 | 301.9 |
| vc1_ov_mv | slow_cold | 212.1 | 217.3 |
| vc1_ov_mv | fast_hot | 388.4 | 395.1 |
| feed_margin_mv | slow_cold | 145.3 | 142.1 |
| ceiling_mv | slow_cold | 31.2 | 25.4 |
| iq_ua | typical | 130.3 | 130.1 |

The taps settle about 60 ns later on the extracted cell, from the wiring on PB, NC and VG. VC2, and with it the triode overdrive vc1_ov_mv, sits 6 to 7 mV higher at every corner. A scratch schematic with the PB copies split into the same 8 um fingers gives the same shift (vc1_ov_mv 302.3 at typical), so it comes from the finger split and not from the wiring. The tap ceiling at slow_cold falls by the same amount.

## Macro figures

Runs of `signoff sim signoff/empiq.toml BENCH --corner typical -j 1`. The schematic column is the same run before the bias [[cell]] entry was added to signoff/empiq.toml (core, adder and otra extracted, bias on its schematic), and the extracted column after it.

| Figure | Schematic | Extracted | Limit |
|---|---|---|---|
| bias.vcm_pm_deg (vcm_driver_stability) | 103.8 | 104.4 | at least 45 deg |
| dc_v1.headroom_mv (headroom) | 143.3 | 149.4 | at least 50 mV |
| dc_v1.nonlin_pct (linearity) | 0.18 | 0.21 | at most 3 % |
| dc_v1.feed_margin_mv | 267.2 | 263.3 | |

The headroom rises by 6 mV because VC2 sits 6.6 mV higher on the extracted cell (see Sign-off), and VCARCM follows VC up by 6.6 mV (vcarcm_mv 364.0 to 370.5). With every cell on its schematic (`--schematic`), dc_v1 gives headroom_mv 143.6 and nonlin_pct 0.25.

## Not run

- The macro testbenches other than bias and dc_v1, and both of these at corners other than typical.
- Mismatch samples. The row has none, and the common-centroid pair was not simulated with mismatch.
- `make layout` and `make test` as a whole. Only the bias configuration was signed off here.
- Resistance extraction (parasitics "rc").
