# Capacitor banks: the drawn array

## 1 Design

Both integrating capacitors are drawn as one cell, cap_pair (layout/cap_pair.tcl, cells/cap_pair.spice), which the top level places once as xbanks on bp_core and lp_core. cells/cap_bank.spice keeps one node's bank with the same units and devices for its testbench and the model's fixture. Each part of a bank is split into two equal units, and the units of C1 and C2 are interleaved in two rows so that every part has one unit in each row at mirrored columns. The fixed parts, the switched parts and so the ratio C1/C2 in both ranges share one centroid at the centre of the array. The trim is folded into the switched units, which are 38.60 um against 35.95 um for the fixed units (section 3).

The arrangement is given below, top row first, with the centre gap between columns 1 and 2.

| Row | Column 0 | Column 1 | Centre gap | Column 2 | Column 3 |
|---|---|---|---|---|---|
| 1 | xfixed1a (C1 fixed) | xswmain1a (C1 switched) | bottom1 and bottom2 lines | xswmain2a (C2 switched) | xfixed2a (C2 fixed) |
| channel | top1, vss and top2 on Metal4 | | the lines cross once | | |
| 0 | xfixed2b (C2 fixed) | xswmain2b (C2 switched) | switch2 and switch1 | xswmain1b (C1 switched) | xfixed1b (C1 fixed) |

The switched units turn their top plate (first terminal, TopMetal1) to the switch, and every unit is placed turned by 90 degrees with the generator's contact coverage at 10 % (ccov 10), so that its top plate is a strip of a tenth of the unit across it. The fixed units take the outer columns and their Metal5 plates reach the vss rails at the edges. Each bottom-plate line runs in the centre gap over Metal5 of its own node, which the switched units' plates extend under it. Both range switches sit in the centre gap beside the bottom-row switched unit of their node. The NAND range gates, the leakers and the supply rails are in a strip under the array.

The cell is 187.9 um wide and 145.6 um high. Its ports are listed below.

| Port | Index | Layer | Place (um) |
|---|---|---|---|
| vdd | 1 | Metal2 | left edge, y = 42.2 (rail across the cell, 41.4 to 43.0) |
| vss | 2 | Metal2 | bottom edge, x = 93.95 (rail across the cell, 0 to 1.4); Metal5 rails on both side edges |
| top1 | 3 | Metal4 | left edge, y = 94.8 |
| top2 | 4 | Metal4 | right edge, y = 99.8 |
| range | 5 | Metal3 | left edge, y = 29.6 |
| released | 6 | Metal3 | left edge, y = 30.8 |

## 2 Residual of the switched-off half

The bank's own row (signoff/cap_pair.toml, cap_pair_residual, at most 60 fF) is read by benches/blocks/cap_pair.spice on the extracted cell. It drives one node with the other held at vcm and takes the capacitance on the bottom plate from the divider ratio k = v(bottom) / v(top) at 1 MHz in the high range as (Ylow - Yhigh)(1 - k)/k^2. The capacitance of the top node itself (the Metal5 plates of the switched units, about 64 fF) is printed apart as top1_extra_ff and top2_extra_ff, because it is present in both ranges and is covered by the trim.

The terms of bottom2 at tt in the committed layout are listed below. The first row comes from the device models, read with every extracted capacitor on the bottom plates removed, the others from Magic's extraction.

| Term | fF |
|---|---|
| leaker (40 rhigh strips of 25u) and switch drain (14u in four fingers) | 41.8 |
| wiring and top-plate strips to the substrate | 14.2 |
| bottom1 | 1.2 |
| gate2 | 0.6 |
| top1, vdd and the leaker's inner nets | 0.8 |
| total | 58.6 |

The top-plate strip of a switched unit is extracted with a fringe of about 36 aF per um of its edge to the substrate, which Metal5 beside it does not reduce in Magic's model, so the strip's length rather than its area sets that term.

## 3 Attempts

Each layout was extracted with `make extract` (or the same steps by hand) and read with `signoff sim signoff/cap_pair.toml cap_pair_block --corner tt`. The figures are the worse node.

| Layout | Residual at tt (fF) |
|---|---|
| trim units in a row under the array, switches and leakers in the strip below, 36u switches, lines 1.66 um apart | 89.0 |
| lines 8 um apart, own-node Metal5 under them | 83.5 |
| 16u switches in four fingers | 72.0 |
| switches under trim units in the centre gap | 65.0 |
| trim units joined to their switched units on TopMetal1 | 64.0 |
| trim folded into 38.35u switched units, units turned with a 20 % top-plate strip | 60.8 |
| 14u switches, lines 14 um apart, ccov 10, switch gates and taps at the centre | 59.5 |
| switched units 38.60u, re-centred on the range ratio | 59.6 |
| leakers raised next to the switches, switch taps straight to the vss rail | 58.6 |

The committed layout gives 58.6 fF at tt, 57.5 fF at slow_cold and 58.8 fF at fast_cold (`signoff run signoff/cap_pair.toml`), so the row is met with little margin. Any line, via or wire added to a bottom plate must be paid for elsewhere.

## 4 Failures met

| Failure | Cause | Fix |
|---|---|---|
| LVS: rhigh shorted end to end, w = 35.95u | Magic's snake rhigh extracts from its own GDS as one device with both ends on one net | each leaker segment is ten straight strips of 25u joined by Metal2 bars; LVS merges the series strips |
| DRC Rhi.d, 1712 errors | Magic writes the rhigh body as PolyRes without GatPoly, and the guard ring's taps fell inside the added EXTBlock | layout/resistor_layers.py adds GatPoly under PolyRes, and the leakers are drawn without a guard ring |
| DRC M1.b, M2.b, M2.e at the leaker pads | the strips' bottom pads 0.1 um from the vss rail | rail narrowed on Metal2 and the leakers moved up |
| DRC NW.e1 | n tap 0.5 um inside the NWell | NWell taken 0.7 um past the tap |
| LVS: bottom plates shorted to top1 and top2 | the vias down to the switches passed through the own-node Metal5 under the lines | holes in that Metal5 round the vias |
| LVS: both switch gates on one net | the gate straps of the two switches met at the centre | straps led away from each other |
| DRC TM1.b notches | a 1.64 um tab into a wider top-plate strip | the tab is drawn as tall as the strip |
| model_fo 1.99 % at tt against 0.59 % before the banks were drawn | the model's fixture read the schematic cap_bank, 74 fF (low range) and 82 fF (high range) short of the extracted pair | the fixture reads cap_pair at its C1 node with C2 held, 0.54 % at tt |
| residual 89 fF on the first layout | bottom-plate lines of 190 um on TopMetal1, running parallel, and the top-plate fringe of the trim units | section 3 |

## 5 Leaker segments

The leaker is four rhigh resistors of 250u in series in the schematic and forty strips of 25u in the layout. The kit's model puts half the body capacitance of each resistor at each end, so one resistor of 1000u loads the bottom plate with 47 fF, while a chain of segments approaches the distributed line, which at 1 MHz loads it with about 32 fF. The schematic testbench of cap_bank gave 49.7 fF for the four segments against 64.5 fF for one resistor at tt with the 36u switch, and 2.10 MOhm at the leaker_fast_hot conditions, unchanged.
