# Layout: the drawn trim DAC

layout/trim_dac.tcl draws the DAC as rows of generator devices with the row procedures of layout/rows.tcl, the same ones that draw the VDTA. Every terminal drops on Metal4 to a Metal3 bus in the channel beside its row, and the buses of one net are joined by a Metal4 spine right of the rows. The resistors and the MIM capacitors sit in a column right of the spines, where nothing else is drawn under them, and reach their spines on Metal5. The cell is 359.4 um wide and 473.9 um high (signoff gives 1.703e5 um2).

## 1 Arrays

Every unit of the IB outputs is a separate 1u/8u PMOS, and every unit of the IA outputs a separate 2u/4u PMOS. The columns of both arrays belong to the outputs in the order ABCDDCBA, three times over (A is ib_f1 or ia1, B ib_s1 or ia2, C ib_f2 or ia3, D ib_s2 or ia4), so each output has six columns placed symmetrically about the centre line. Each row carries an edge dummy at both ends, and each array has a row of dummies at the top and at the bottom. A dummy has its gate, source and drain on vdd, so LVS drops it as shorted.

The IB array has 18 output rows and two master rows at its centre. Row 17 - r holds the groups of row r in reverse order, so every group of every output has its centroid at the centre of the array. The lower half is listed below, outer row first, as the group in each of an output's six columns from left to right (b is the base, 0 to 5 the bits, x a spare cell).

| Row | Groups | Upper row |
|---|---|---|
| r0 | b b b b b b | r17 |
| r1 | 5 5 5 5 5 5 | r16 |
| r2 | b b b b b b | r15 |
| r3 | 4 4 4 4 4 4 | r14 |
| r4 | b b b b b b | r13 |
| r5 | 5 5 5 5 5 5 | r12 |
| r6 | b 4 b 1 4 b | r11 |
| r7 | 5 3 5 5 3 5 | r10 |
| r8 | 3 2 0 x 2 3 | r9 (bit 0 cell spare) |

Bit 0 is a single unit, so it cannot be mirrored. It sits in r8, next to the centre, 0.5 to 3.5 columns left of the centre line and 1.5 rows below it, and its mirror cell in r9 is a spare. The two master rows hold the 40 units of xmp_ref in columns 2 to 21. The four outer cells of each master row and the spare cells of r8 and r9 hold the 15 units of the three buffer-bias legs in turn (5 each), and the 5 cells left over are dummies.

The IA array has eight output rows of the same column order and the master row of xmp_iaref at its centre (20 units in columns 2 to 21, dummies in the four outer cells).

## 2 Placement order

The rows are placed bottom to top in the order below.

| Rows | Contents |
|---|---|
| 1 | NMOS mirror row: xmn_ref, xmn_ib, xmn_ia (4u/8u fingers), xmn_off, xmn_off_gn, xmi_pdn |
| 2 | NMOS of the bit inverters, xmi_n0 to xmi_n5 |
| 3 | PMOS of the inverters and the power-down switches |
| 4 to 14 | IA array: dummy row, four output rows, master row, four output rows, dummy row |
| 15 to 36 | IB array: dummy row, r0 to r8, two master rows, r9 to r17, dummy row |
| 37 to 40 | Cascodes and bit switches of ib_f1, ib_s1, ib_f2 and ib_s2, one row each (base and bits 0 to 5) |
| 41 | Cascode of the master and of the three buffer-bias legs |

The vdd spine is the rightmost spine and is widened to 8 um on Metal4, and a Metal2 strap joins the left ends of the PMOS tap rows. Magic's extraction of this block carries capacitance only, so a drop along the supply is not simulated. That is why the supply is made wide by drawing.

## 3 Ports

Every port is labelled on Metal4 at the top edge of the cell, on the top end of its spine (y = 473.0 um). The positions are listed below.

| Port | x (um) | Port | x (um) |
|---|---|---|---|
| vdd (8 um spine) | 313.38 | ib_s1 | 269.38 |
| vss | 262.18 | ib_f2 | 270.18 |
| iref | 262.98 | ib_s2 | 270.98 |
| code0 | 263.78 | ia1 | 271.78 |
| code1 | 264.58 | ia2 | 272.58 |
| code2 | 265.38 | ia3 | 273.38 |
| code3 | 266.18 | ia4 | 274.18 |
| code4 | 266.98 | ibuf1 | 274.98 |
| code5 | 267.78 | ibuf2 | 275.78 |
| ib_f1 | 268.58 | ibuf3 | 276.58 |
| | | pd | 277.38 |

## 4 Failures met

The kit's MIM generator in Magic limits a cap_cmim to 30 um on a side and silently drew the 44.72 um xc_gn at 30 um. The schematic now gives xc_gn as four 22.36 um units in parallel (xc_gn_a to xc_gn_d), which keeps the 3 pF of area capacitance and adds about 1 % of fringe. LVS compares area and perimeter of parallel MIMs, so the schematic had to change with the layout.

In the first layout the dummies had their gates on gp and ga. LVS then found one PMOS too many on each of those nets, because a dummy is dropped only when all of its terminals are on one net. The dummy gates were moved to vdd.

The row procedures were moved out of layout/vdta.tcl into layout/rows.tcl, and the VDTA's GDS was checked to be unchanged by an XOR of every layer. The planted fault tests/faults/tail_unit_open.patch patched those procedures in layout/vdta.tcl and was rewritten to patch layout/rows.tcl.

## 5 Linearity

The own rows of signoff/trim_dac.toml read benches/blocks/trim_dac_linearity.spice, the code sweep of benches/blocks/trim_dac.spice with its INL and DNL against the end-point line. The extracted figures come from `signoff run signoff/trim_dac.toml`, and the schematic ones from `signoff sim signoff/trim_dac.toml linearity --corner CORNER --schematic`.

| Corner | INL, schematic (unit) | INL, extracted (unit) | DNL, schematic (unit) | DNL, extracted (unit) |
|---|---|---|---|---|
| tt | 0.00011 | 0.00011 | 0.00010 | 0.00010 |
| slow_cold | 0.00017 | 0.00017 | 0.00013 | 0.00013 |
| fast_cold | 0.00012 | 0.00015 | 0.00017 | 0.00017 |

The wiring adds only capacitance, and the code sweep is a series of operating points, so both netlists give nearly the same figures. Mismatch is not simulated in these rows.

## 6 Filter benches on the extracted DAC

With the DAC drawn, every filter bench simulates build/merged/trim_dac.spice. The trim and model figures below come from `signoff sim signoff/donquad.toml BENCH --corner CORNER --samples 0`, before the DAC was drawn and after (layout of commit 05635ae).

| Corner | fo_trimmed_low (%) before | after | fo_trimmed_high (%) before | after | bp_peak_reading (%) before | after |
|---|---|---|---|---|---|---|
| tt | -0.832 | -0.831 | -0.0300 | -0.0313 | -0.0603 | -0.0625 |
| slow_cold | 0.817 | 0.817 | -0.0305 | -0.0321 | -0.0478 | -0.0500 |
| slow_hot | -0.357 | -0.357 | 0.0480 | 0.0462 | -0.0494 | -0.0509 |
| fast_cold | -0.950 | -0.948 | 0.147 | 0.147 | -0.0731 | -0.0762 |

The trimmed codes do not change (24 and 25 at tt, 26 and 26 at slow_cold, 43 and 44 at slow_hot, 10 and 11 at fast_cold). At tt the model bench gives model_fo 0.586 % before and after, and dynamic_range 51.19 dB before and after.

The DAC's own start-up is slower. A copy of the transient of benches/blocks/trim_dac.spice, run by hand at slow_cold, gives the settling of the IB load after the supply ramp as 1.76 us on the schematic and 1.99 us on the extracted DAC, and after pd falls as 2.28 us and 2.66 us. The wiring adds about 2.1 pF to gp (1.0 pF of it to vdd), 0.55 pF to nb and 0.5 pF to gp_diode, on top of the 20 pF of unit gates.

The power_down bench takes the bandpass phase between 4.5 us and 6 us after the start as its reference. At slow_cold the high range settles just before 4.5 us on the schematic and about 0.25 us later with the extracted DAC, so the reference is 2.06 degrees off the settled phase and the bench stops with "bp phase is still 2.06 degrees off at the end of the run". The phase itself settles about 4.1 us after pd falls. The low range gives a wake-up of 4.29 us (3.94 us before). At fast_cold the wake-up is 4.24 us (4.04 us before). The phase of the high range at slow_cold around the start of the reference window is listed below.

| Run | Phase, 4.25 us (deg) | 4.5 us | 4.75 us | 5.0 us | Settled |
|---|---|---|---|---|---|
| high range, schematic DAC | -33.93 | -10.85 | -10.73 | -10.71 | -10.69 |
| high range, extracted DAC | -65.13 | -24.98 | -10.78 | -10.71 | -10.70 |

The block bench benches/blocks/trim_dac.spice reads the operating point of named devices (xmp_f1_b and the like) for its headroom figures, which the extracted netlist does not have, so it now runs only with `--schematic`.

## 7 Planted fault

tests/faults/trim_dac_bits_exchanged.patch exchanges the code inputs of bits 4 and 5 in layout/trim_dac.tcl and cells/trim_dac.spice together, and its [[fault]] builds with `make extract` (now `make extract DRAWN=trim_dac CELLS=trim_dac`, which draws and extracts the DAC alone and then the top level). In `signoff run signoff/donquad.toml --only faults -j 2`, with the whole `make extract`, the build took 63 s and the fo_trimmed_low row 191 s, and the row failed at tt (-23.0 %, code 11), slow_cold (-22.7 %) and fast_cold (-23.1 %), while slow_hot gave -1.52 %.
