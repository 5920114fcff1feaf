# Layout: the drawn top level

layout/donquad.tcl reads the GDS of every drawn block, places the blocks and writes every top-level wire out. The macro is 882.2 µm by 932.9 µm. The VDTAs form the upper row, VDTA1 mirrored, with a 24 µm gap between them above the trim DAC, so that the two are mirror images about the DAC's axis. The lower row holds the DAC on the base line, the capacitor pair, the range hold, the three output buffers and the load of VDTA1's unused x+ hung from the DAC's top edge, and the Q-centring capacitor under the banks.

## 1 Placement

The blocks sit as listed below (lower left and upper right corners in µm, from `make layout`).

| Block | Cell | Corners |
|---|---|---|
| VDTA1, mirrored | vdta | (14.0, 539.9) to (429.1, 902.9) |
| VDTA2 | vdta | (453.1, 539.9) to (868.2, 902.9) |
| trim DAC | trim_dac | (261.4, 14.0) to (620.8, 487.9) |
| capacitor banks | cap_pair | (18.0, 343.1) to (204.2, 487.9) |
| range hold | range_hold | (210.0, 329.1) to (256.7, 487.9) |
| lp, bp and hp buffers | sf_buffer_lp, _bp, _hp | (624.7, 329.5) to (837.2, 487.9) |
| x+ load of VDTA1 | x1p_load | (841.0, 458.0) to (858.9, 487.9) |
| Q-centring capacitor | cap_cmim 29.17 µm | (191.2, 305.3) to (221.6, 335.7) |

## 2 Wiring

Every block brings its ports to an edge on Metal3 or Metal4. Channel 1, between the rows, holds 40 Metal3 tracks at 1.2 µm pitch and channel 2, above the VDTAs, ten more; a port joins its net's track on a Metal4 drop, and the gap between the VDTAs carries one Metal4 line for each net that links the channels or the VDTAs' side ports. The script stops if two drops of different nets come within 0.7 µm of each other. The track order puts the code, range and reference lines at the bottom of channel 1 and the filter nodes at its top, each filter node between two grounded tracks, and the gap has grounded lines between the filter nodes and the bias lines. The outputs lp, bp and hp leave the buffers on their own tracks to the right edge, where no code line runs. The supply rings (vss outside, vdd inside, Metal1 and Metal2) are joined to each VDTA's own rings by Metal3 straps on its outer side. The input pins (in, vcm, iref, code0 to code5, range, pd) are on Metal3 at the left edge, lp, bp and hp on Metal3 at the right edge, vss on the Metal2 ring and vdd on a Metal3 stub at the bottom edge. `make macro` writes build/gds/donquad.gds and build/lef/donquad.lef (Magic's `lef write -hide`), and the LEF passes signoff's lef check in signoff/macro.toml.

## 3 Simulation of the drawn filter

The filter benches of signoff/donquad.toml simulate build/merged/donquad.spice, which layout/top_netlist.py writes from the schematic of the top level, the merged netlists of the extracted blocks and the top level's own wiring. The wiring comes from the top cell alone: layout/wiring.py copies its own shapes without the blocks and layout/wiring.tcl extracts them in Magic, where every piece of wire carries its net's label. A piece that no label names stops the build. The wiring adds 90 fF to hp_core, 108 fF to bp_core, 120 fF to lp_core and 39 fF to in, against the 60, 80, 80 and 30 fF that had been estimated, and bp_core and lp_core couple by 4.7 fF.

signoff/macro.toml extracts the whole top level flat and holds the trimmed fo and Q at tt on it. On the first drawn version, outside the repository, the flat extraction held 287, 281 and 211 fF on lp_core, bp_core and hp_core and the assembled netlist 281, 280 and 210 fF, so the two agree within about 2 %.

An operating point and an AC sweep of 200 points a decade from 200 kHz to 100 MHz of the flat extracted top level take 5.5 s at tt with ngspice's Sparse solver (one run by hand on the first drawn version). At -40 °C the same run on the assembled netlist took 57.9 s, 51 s of it in factoring the matrix, and 3.1 s with KLU, with the same peak to seven digits. Every run without a noise analysis now uses KLU (donquad/bench.py and the deck benches), because ngspice refuses noise analyses under KLU. At slow_cold the operating point under KLU is reached by ngspice's transient operating point after gmin and source stepping fail, where Sparse finishes gmin stepping; an AC run at code 24 gave the same peak (0.9028351 at 4.395456 MHz) either way, and the range hold's released node is checked in every AC run of the trim.

## 4 Tuning span and trim

With the whole filter drawn, fo at a fixed code fell by about 2 % (range bench at tt: 4.97 MHz at code 32 in the low range against 5.07 MHz before), and span_high_top read 14.396 MHz at tt against its 14.4 MHz (tuning bench at tt, commit a3392df). The fixed and switched MIM units of the banks went from 35.95 µm and 38.60 µm to 35.50 µm and 38.20 µm, which gives 2.633, 7.357, 5.227 and 14.717 MHz for the four span rows at tt and a range ratio of 1.990 to 1.997 over the corners (tuning and range benches, commit ec02d94). The residual of the switched-off half stays within its row (58.7 fF).

The trim bench on the drawn filter (commit 9310472, `signoff sim signoff/donquad.toml trim --corner tt,slow_cold,slow_hot,fast_cold --samples 0`) gives the errors below, each at the nearest code.

| Corner | low range (%) | high range (%) |
|---|---|---|
| tt | -0.73 | +0.61 |
| slow_cold | -0.65 | +0.80 |
| slow_hot | -0.26 | -0.34 |
| fast_cold | -0.90 | +0.62 |

A refit of the law on the drawn filter (`signoff sim signoff/donquad.toml trim_fit --corner tt`) chose the same code at every corner, but its shape constant c differed by 10 % between the ranges (0.01195 and 0.01084 per µA²) where the test of the law holds them within 5 %, since both ranges share one transconductor. The constants of the previous fit were kept.

## 5 Failures met

### 5.1 Long parallel drops

The first placement set the small blocks on the DAC's base line, so their ports climbed about 310 µm to channel 1 on Metal4 lines 0.8 µm apart. The wiring extraction found 36 fF between bp_core and lp_core (the range hold's ports), 34 fF between hp_core and hp (the hp buffer's input and output) and 41 fF between lp_core and vcm. The blocks now hang from the DAC's top edge, and the same couplings are 4.7, 2.6 and 4.7 fF.

### 5.2 Estimated loads in the schematic

LVS of the top level refused cells/donquad.spice while it held the estimated wire loads, which are ideal capacitors. They were removed, and the model reads the wiring loads of in, hp, bp and lp from the top level's netlist (donquad/model_bench.py).

### 5.3 Span at the top code

Described in section 4: the drawn parasitics moved fo down by about 2 % and span_high_top missed by 0.004 MHz, so the bank units were made smaller.

### 5.4 Sparse at -40 °C

With every block extracted, each AC run at -40 °C spent about 20 times longer factoring the matrix than at 27 °C, and the trim fit did not finish in its 20 minutes. KLU removed the difference (section 3).

### 5.5 Wake-up reference with the drawn DAC

The power-down bench took its reference phase between 4.5 and 6 µs, before the drawn DAC's high range had settled at slow_cold. pd now rises at 8 µs and the reference is taken from 6.5 to 8 µs (note Layout: the drawn trim DAC, section 6).
