# Layout: the extracted VDTA against its schematic

The drawn VDTA matches its schematic in LVS, but two things in the layout move the filter. The input pair is drawn as two fingers of 3.5 um for each side, because the common-centroid ABBA order needs two pieces of each device, while cells/gm_cell.spice gives one 7 um finger. The wiring adds capacitance, and the coupling between long parallel lines raised Q.

## 1 Pair fingers

`signoff sim signoff/vdta.toml gm_law --corner tt` on the extracted VDTA gave a gm about 1.6 % higher at code 0 and 0.5 % higher at code 63 than `signoff sim signoff/donquad.toml gm_law --corner tt` on the schematic. A copy of the schematic deck with the pair at ng=2 (or as two 3.5 um instances) gave the extracted figures to within 0.001 %, and the extracted netlist gave the same figures with every capacitor removed, so the narrower fingers alone cause the change. The tail node sits 4.5 mV higher at the same tail current.

The gm law is listed below for each corner of signoff/vdta.toml, from `signoff run signoff/vdta.toml` on the extracted VDTA and from `signoff sim signoff/donquad.toml gm_law --corner CORNER` on the schematic.

| Corner | Line error, schematic (%) | Line error, extracted (%) | Drop of gm/IB, schematic (%) | Drop of gm/IB, extracted (%) |
|---|---|---|---|---|
| tt | 5.80 | 5.24 | 10.96 | 9.96 |
| slow_cold | 6.13 | 5.51 | 11.55 | 10.44 |
| fast_cold | 6.30 | 5.69 | 11.85 | 10.77 |

The drop is about one point lower than on the schematic at every corner, still above the 7 % that the span rows need. The schematic was left at ng=1. Setting the pair to ng=2 would make schematic runs agree with the layout.

## 2 Wiring capacitance and Q

The filter was run by hand at tt, code 32, with the extracted VDTA in place of the schematic one (the deck that `signoff sim signoff/donquad.toml response --corner tt` writes, cut to one AC sweep). Q was read from the bandpass -3 dB points.

The first layout routed every net of the transconductor on metal 4 spines that ran the full height of the cell at 0.8 um pitch, side by side, and raised Q in the low range from 1.035 to 1.089. Keeping only the capacitors to the supplies brought Q back to 1.036, and removing only those between the mirror nodes and the outputs, or only those between hp, lp, in and the common mode, took 1.5 % each. The layout was changed in the steps below, each measured in the low range.

| Netlist | fo (MHz) | Q |
|---|---|---|
| schematic | 5.063 | 1.035 |
| extracted, capacitors removed | 5.105 | 1.029 |
| first layout | 5.144 | 1.089 |
| grounded shields between spines and between buses | 5.147 | 1.076 |
| inner spines cut to their own buses | 5.136 | 1.067 |
| one shared channel between facing rows, output spines rising only | 5.128 | 1.059 |
| bus and spine pitch 1.2 um, inputs falling, z and vcm out on the left | 5.127 | 1.052 |
| PMOS gates dropped in the device gaps, loads and mirrors in one channel each | 5.121 | 1.047 |

The shields turn the coupling into capacitance to ground, and the later steps shorten the wiring of the nodes that set the poles of a stage. The drawn VDTA as committed gives the figures below in both ranges.

| Range | Schematic fo (MHz) | Schematic Q | Extracted fo (MHz) | Extracted Q | Extracted Q, capacitors removed |
|---|---|---|---|---|---|
| low | 5.063 | 1.035 | 5.121 | 1.047 | 1.029 |
| high | 10.126 | 1.085 | 10.256 | 1.114 | 1.071 |

In the high range, removing the capacitors on the load and mirror nodes (7 to 11 fF each) takes Q down by 2.5 %, and removing those on the outputs (z 32 fF, xp 14 fF, xn 12 fF) by 2.3 %. Both act through the poles of the transconductors, which the wiring moves down. The capacitor totals that centre Q must therefore be set on the extracted VDTA.

## 3 Filter rows with the drawn VDTA

A scratch copy of signoff/donquad.toml under build/, with vdta added to the cells as a drawn cell (layout build/gds/vdta.gds, schematic from the vdta, squarer and gm_cell files), was run with `signoff sim CONFIG range --corner CORNER` and `signoff sim CONFIG tuning --corner tt`. The figures at code 32 are listed below against the schematic.

| Corner | fo low, schematic (MHz) | fo low, drawn (MHz) | Q low, schematic | Q low, drawn | Q high, schematic | Q high, drawn | Range ratio, drawn |
|---|---|---|---|---|---|---|---|
| tt | 5.063 | 5.121 | 1.035 | 1.047 | 1.085 | 1.114 | 2.003 |
| slow_cold | 4.958 | 5.074 | 1.030 | 1.041 | 1.075 | 1.102 | 2.006 |
| slow_hot | 3.895 | 3.911 | 1.029 | 1.040 | 1.073 | 1.099 | 2.007 |
| fast_cold | 6.666 | 6.828 | 1.041 | 1.055 | 1.097 | 1.131 | 1.997 |

The span rows at tt still hold, with less margin, because gm rises most at code 0.

| Row | Limit | Schematic | Drawn |
|---|---|---|---|
| span_low_bottom (MHz) | ≤ 2.7 | 2.629 | 2.676 |
| span_low_top (MHz) | ≥ 7.2 | 7.371 | 7.418 |
| span_high_bottom (MHz) | ≤ 5.4 | 5.261 | 5.361 |
| span_high_top (MHz) | ≥ 14.4 | 14.736 | 14.851 |

Q in the high range at fast_cold comes within 2 % of its 1.15 limit at the nominal point, so the capacitor totals must be set again on the drawn VDTA before the mismatch rows can hold.

## 3 Second cut

The figures above are those of the first drawing. After the second cut the
VDTA measures 150,674 µm², Magic extracts 355 MOS and 9,878 fF of wiring
capacitance, and the outputs carry 42.6 fF (z), 37.2 fF (zc), 21.5 fF (xp) and
17.6 fF (xn) (`make extract` on commit 6f9c295). With the capacitor totals
set again (note Noise: dynamic range short of the stretch row), the range
bench gives Q = 1.001 and 1.005 at tt, code 32, on that extraction.
