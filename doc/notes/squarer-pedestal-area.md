# Squarer: pedestal devices at four times the area

The squarer's pedestal is the whole 2·IA + ISQ carried by the loop, the replica and the sum mirror, so its mismatch sets the trimmed fo error that the known code 21 cannot cancel at the chosen code. The loop and replica devices (MB1, MB2, M1, M2, M3, MC3, M1R, M2R, M3R, MC3R) and the sum mirror (MPP, MPQ) were given four times their area at the same W/L, for half the σ of the pedestal. The 9/10 replica ratio and the 2 % narrower MB2, M2 and M3 are kept. The sizes are listed below.

| Device | Before | After |
|---|---|---|
| MB1, M1, MC3 | 44/16 µm, ng=10 | 88/32 µm, ng=10 |
| MB2, M2, M3 | 43/16 µm, ng=10 | 86/32 µm, ng=10 |
| M1R, MC3R | 39.6/16 µm, ng=9 | 79.2/32 µm, ng=9 |
| M2R, M3R | 38.7/16 µm, ng=9 | 77.4/32 µm, ng=9 |
| MPP | 100/7 µm, ng=10 | 200/14 µm, ng=10 |
| MPQ | 90/7 µm, ng=9 | 180/14 µm, ng=9 |

## 1 Schematic at every corner

The figures below come from `signoff sim signoff/donquad.toml squarer_block --corner CORNER` and from `signoff sim CONFIG gm_law --corner CORNER`, where CONFIG is a scratch copy of signoff/donquad.toml whose vdta cell has no layout and extracted keys. Values in parentheses are from the same runs on the previous schematic.

| Corner | gm_law line error (%) | Drop of gm/IB (%) | ISQ error, code 0 (%) | ISQ error, code 32 (%) | ISQ error, code 63 (%) |
|---|---|---|---|---|---|
| tt | 5.18 (5.24) | 9.85 (9.96) | +0.04 (-0.78) | +0.69 (-0.05) | -0.40 (-1.06) |
| slow_cold | 5.46 (5.51) | 10.35 (10.44) | +2.96 (+2.28) | +3.21 (+2.58) | +1.66 (+1.13) |
| slow_hot | 4.39 (4.43) | 7.89 (8.01) | -2.83 (-3.64) | -1.82 (-2.63) | -2.51 (-3.26) |
| fast_cold | 5.64 (5.69) | 10.67 (10.77) | +3.88 (+3.08) | +3.99 (+3.29) | +2.25 (+1.64) |

The longer channels move the systematic ISQ error up by about 0.7 % at every corner. The trim law scales through the measured peak, so such a common offset cancels.

The squarer testbench now also ramps the supply from 0 in 1 µs with the DAC currents rising alongside it, at code 0 and code 63. It prints the time after the end of the ramp at which ISQ stays within 0.5 % of its final value (isq_settle_code0_us and isq_settle_code63_us). The budget is 3 µs.

| Corner | Settling, code 0 (µs) | Settling, code 63 (µs) | Smallest Vds - Vdsat (mV) |
|---|---|---|---|
| tt | 2.00 | 2.46 | 265 |
| slow_cold | 1.86 (0.38) | 2.32 (0.28) | 226 |
| slow_hot | 2.55 | 2.70 | 161 |
| fast_cold | 1.77 | 2.27 | 312 |

The IA node now carries about 13,500 µm² of gate, and 24 µA slews it for most of these 2 µs, which is longer than the 1.2 µs that the review expected. slow_hot has the least margin (0.3 µs). In the filter, startup_us of the transient bench rose from 1.59 µs to 2.23 µs at tt and is 2.20 µs at slow_cold, with the extracted VDTA.

## 2 Trimmed fo under mismatch

The trim bench was run with 10 samples for each seed, `signoff sim CONFIG trim --corner CORNER --seed N` with the schematic VDTA and `signoff sim signoff/donquad.toml trim --corner CORNER --seed N` with the drawn one. The worst trimmed error of each run is given below (low range, high range, in %).

| Corner | Netlist | Seed 1 | Seed 2 | Seed 3 |
|---|---|---|---|---|
| slow_hot | schematic | -1.27, -1.69 | -1.72, -1.48 | -1.25, -1.89 |
| slow_hot | extracted | -1.24, -1.39 | -0.89, -1.52 | -1.46, -0.96 |
| fast_cold | schematic | +2.23, +2.20 | -1.86, +1.74 | +1.40, -1.47 |
| fast_cold | extracted | +1.33, +1.42 | +2.27, +0.95 | +1.10, -1.02 |

With the extracted VDTA one value of 120 is outside ±2 %, against three of 120 before (note Trimmed fo under mismatch at slow_hot). On the schematic two values miss, both in sample 5 of seed 1 at fast_cold. The spread of the 30 extracted samples is 0.40 % and 0.56 % in σ at slow_hot and 0.71 % and 0.67 % at fast_cold (low, high). The miss is sample 9 of seed 2 at fast_cold in the low range, where the law chose code 8 (+2.27 %) over code 7 (-0.10 %). One code step there is 2.3 % of fo, so a residual of about 1.1 % between code 21 and code 8 is enough to pick the wrong neighbour. The DAC's IB bit units, the third part of the review's fix, are not yet enlarged and remain in this residual.

## 3 Power-down

The termination stack (xterm_n, xterm_p) got the series PMOS xterm_pd at its vdd end, sized as xdummy_pd, with its gate on the new last port pd. The slow leakage tail that the stopped squarers and transconductors left in power-down, and its fix, are in the note Power-down: subthreshold tail of the bias nodes.

## 4 Drawing

Each loop device stays split over two isolated pockets, placed in common centroid with its replica's pockets, with fingers of 8.8 µm (8.6 µm in the substrate half) by 32 µm. MPP and MPQ stay interdigitated in one row of 19 fingers of 20 µm by 14 µm. The first DRC run of that row failed LU.a, because the far edge of a 20 µm P+ finger lies more than 20 µm from the n-tap row below it, so a second tap row was drawn above the gate strap.

`signoff run signoff/vdta.toml` passes. The VDTA grew from 61,577 µm² to 145,737 µm², and its wiring capacitance from 3,759 fF to 9,570 fF, almost all of it on the squarers' own nodes. The filter nodes gained a few femtofarads each, because the taller squarers lengthen the channel wires between the two rows.

| Net | Before (fF) | After (fF) |
|---|---|---|
| z | 31.8 | 38.2 |
| zc | 26.3 | 34.5 |
| xp | 14.2 | 20.6 |
| xn | 11.6 | 16.2 |
| p, n, vcm | 14.4, 13.2, 15.9 | unchanged |

At tt with the extracted VDTA, `response` gives fo 5.085 MHz and Q 0.997 in the low range and 10.202 MHz and 1.004 in the high range, against 5.063 MHz, 0.996, 10.155 MHz and 1.000 before, and the step overshoot is 15.2 % against 14.9 %.
