# Crossing runs

## 1. Crossings

The sign-off corners pair fast transistors with fast passives and slow with slow. The crossings of the supply, temperature and passive ranges were each run once, outside CI, from the configuration signoff/crossings/crossings.toml. It defines the four crossings below, the block testbenches and the filter benches as in signoff/donquad.toml, and the binding rows that apply to them. Slow and cold (ss, 3.0 V, -40 C, wcs passives) is already the slow_cold corner.

| Crossing | Process | vdd (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| fast_hot_low | ff | 3.0 | 85 | bcs |
| slow_cold_bcs | ss | 3.0 | -40 | bcs |
| fast_cold_wcs | ff | 3.6 | -40 | wcs |
| fast_hot_wcs | ff | 3.0 | 85 | wcs |

Every run used `signoff sim -j 1 signoff/crossings/crossings.toml BENCH --corner CROSSING`, one bench and one crossing at a time. The tt column comes from `signoff sim signoff/donquad.toml BENCH --corner tt`. All figures are from the schematic, with the capacitor banks of the Q centring (see the note on Q centring) and the 1000 µm leaker.

## 2. Block testbenches

The aims are those of the operating-point and dynamic budgets of the plan and of the block notes. Blocks without passives (squarer, gm_cell, sf_buffer) give the same figures at fast_hot_low and fast_hot_wcs, and at slow_cold_bcs and fast_cold_wcs as at slow_cold and fast_cold.

The squarer testbench gave the following figures.

| Figure | Aim | tt | fast_hot_low | slow_cold_bcs | fast_cold_wcs | fast_hot_wcs |
|---|---|---|---|---|---|---|
| margin_min_mv | ≥ 100 | 266 | 135 | 222 | 314 | 135 |
| isq_err_max_pct | ±2 | 0.33 | -1.25 | 2.99 | 3.74 | -1.25 |
| isq_err_min_pct | ±2 | -1.26 | -2.87 | 0.67 | 1.14 | -2.87 |
| isq_zero_na | | 34.8 | 44.1 | 39.1 | 26.4 | 44.1 |
| result | | pass | error miss | error miss | error miss | error miss |

The ISQ error leaves the 2 % loop target at every crossing, but by no more than at the corners (3.74 % at fast_cold, -3.26 % at slow_hot), and the row that it feeds holds (section 3).

The gm_cell testbench gave the following figures.

| Figure | Aim | tt | fast_hot_low | slow_cold_bcs | fast_cold_wcs | fast_hot_wcs |
|---|---|---|---|---|---|---|
| gm_code63_us | | 292.4 | 265.9 | 315.5 | 345.7 | 265.9 |
| excess_phase_15mhz_deg | 1.7 at tt | 1.68 | 1.86 | 1.51 | 1.45 | 1.86 |
| lag45_mhz | | 428 | 387 | 475 | 496 | 387 |
| rout_outp_kohm | | 413 | 326 | 372 | 442 | 326 |
| gm·Rout at code 63 | ≥ 50 | 121 | 87 | 117 | 153 | 87 |
| headroom_min_mv | ≥ 100 | 308 | 332 | 281 | 386 | 332 |
| tail_vdsat_mv | ≤ 200 at slow_cold | 195 | 215 | 175 | 171 | 215 |
| result | | pass | pass | pass | pass | pass |

The tail Vdsat reaches 215 mV at the hot crossings (220 mV at slow_hot), where the headroom is 332 mV, so no device leaves saturation. The excess phase at the hot crossings (1.86 degrees) stays below that of slow_hot (1.93 degrees).

The cap_bank testbench gave the following figures.

| Figure | Aim | tt | fast_hot_low | slow_cold_bcs | fast_cold_wcs | fast_hot_wcs |
|---|---|---|---|---|---|---|
| switch_ron_ohm | ≤ 100 | 58.6 | 69.8 | 51.1 | 42.1 | 69.8 |
| leaker_mohm, 850 µm | ≥ 2 | 2.75 | 1.79 | | | |
| leaker_mohm, 1000 µm | ≥ 2 | 3.24 | 2.11 | 2.83 | 4.71 | 3.49 |
| residual_ff, 1000 µm | ≤ 60 | 58.8 | 59.8 | 59.0 | 58.3 | 58.7 |
| c_low_pf | | 5.740 | 5.169 | 5.167 | 6.311 | 6.314 |
| c_high_pf | | 2.766 | 2.498 | 2.496 | 3.035 | 3.037 |
| result | | pass | pass after the fix | pass | pass | pass |

The rhigh leaker of 850 µm read 1.79 MΩ at fast_hot_low, because the bcs sheet resistance and the negative temperature coefficient of rhigh add up there. At the corners it stayed above 2.40 MΩ (fast_cold). The leaker is now 1000 µm long, which gives 2.11 MΩ at fast_hot_low. Its end capacitance grows by about 7 fF, so the residual reaches 59.8 fF, just inside the 60 fF budget. The bank units and trim unit were re-sized to hold fo and the range ratio at tt. Both figures are kept as rows (cap_bank_leaker, cap_bank_residual) in the crossing configuration.

The trim_dac testbench gave the following figures.

| Figure | Aim | tt | fast_hot_low | slow_cold_bcs | fast_cold_wcs | fast_hot_wcs |
|---|---|---|---|---|---|---|
| IB error, every output and code (%) | ±1 | 0.03 | 0.01 | -0.90 | 0.50 | 0.01 |
| dnl_31_32_lsb | | 0.0002 | 0.0006 | -0.0088 | 0.005 | 0.0006 |
| ia1_ua | | 24.23 | 24.14 | 24.09 | 24.38 | 24.14 |
| lowest headroom (mV) | ≥ 100 | 443 | 118 (IA) | 172 (IA) | 775 | 118 (IA) |
| result | | pass | pass | pass | pass | pass |

The sf_buffer testbench gave the following figures.

| Figure | Aim | tt | fast_hot_low | slow_cold_bcs | fast_cold_wcs | fast_hot_wcs |
|---|---|---|---|---|---|---|
| pole_mhz | ≥ 200 at tt | 210 | 193 | 229 | 242 | 193 |
| sink_vdsat_mv | ≤ 150 at slow_cold | 160 | 179 | 139 | 136 | 179 |
| sink_headroom_mv | ≥ 100 | 474 | 526 | 412 | 550 | 526 |
| vout_dc_v | | 0.80 | 0.87 | 0.72 | 0.85 | 0.87 |
| thd_dbc | | -68.1 | -67.8 | -68.3 | -69.4 | -67.8 |
| result | | pass | pass | pass | pass | pass |

The pole aim applies at tt, and slow_hot (184 MHz) stays the lowest of all runs. At slow_cold_bcs the sink Vdsat reads 139 mV, the same as at slow_cold.

## 3. Filter benches

The filter benches were held to the binding rows. The gm_law, range, response and step benches run at code 32 (code 63 for step), and transient runs from a supply ramp.

| Bench and figure | Row | fast_hot_low | slow_cold_bcs | fast_cold_wcs | fast_hot_wcs |
|---|---|---|---|---|---|
| gm_law, line_error_pct | ≤ 10 | 5.21 | 6.13 | 6.30 | 5.21 |
| gm_law, drop_f_pct | | 9.83 | 11.55 | 11.85 | 9.83 |
| range, fo_low_mhz | | 5.146 | 6.049 | 5.466 | 4.218 |
| range, ratio | 1.88 to 2.12 | 1.9945 | 1.9933 | 2.0031 | 2.0040 |
| range, q_low / q_high | | 1.005 / 1.018 | 1.004 / 1.016 | 0.997 / 1.003 | 0.996 / 1.003 |
| response, passband_min_db | ≥ -4 | -1.539 | -1.554 | -1.430 | -1.540 |
| step, overshoot_pct | ≤ 30 | 14.24 | 15.27 | 15.65 | 15.13 |
| transient, lp_gain_db | ≥ -4 | -1.591 | -1.599 | -1.452 | -1.551 |
| transient, vcm_current_max_na | | 0.72 | 0.58 | 0.70 | 0.91 |
| result | | pass | pass | pass | pass |

The untrimmed fo at code 32 lies between 4.22 and 6.05 MHz, inside the span of the corners (3.90 MHz at slow_hot, 6.67 MHz at fast_cold), so the crossings need no codes that the corners do not.

## 4. Trim

The trim bench is the same command bench as in signoff/donquad.toml. It was first run with the law proportional to IB and known code 32, and again with the trim law in the EKV form (known code 16, refitted on the extracted VDTA) after the VDTA was drawn, the capacitor totals were re-centred and the crossing configuration took the extracted VDTA. The second run is `signoff sim signoff/crossings/crossings.toml trim --corner CROSSING`.

| Crossing | Law | Code low / high | fo error low / high (%) | q_low / q_high | Result |
|---|---|---|---|---|---|
| fast_hot_low | proportional, schematic | 23 / 23 | -0.98 / -1.23 | 1.004 / 1.015 | pass |
| slow_cold_bcs | proportional, schematic | 13 / 13 | -4.30 / -4.57 | 1.002 / 1.010 | fo miss |
| fast_cold_wcs | proportional, schematic | 19 / 19 | -2.58 / -2.41 | 0.996 / 0.999 | fo miss |
| fast_hot_wcs | proportional, schematic | 37 / 37 | 0.63 / 0.83 | 0.997 / 1.004 | pass |
| fast_hot_low | EKV form, extracted VDTA | 24 / 24 | 0.12 / 0.21 | 1.001 / 1.010 | pass |
| slow_cold_bcs | EKV form, extracted VDTA | 14 / 14 | -0.75 / -0.68 | 0.999 / 1.005 | pass |
| fast_cold_wcs | EKV form, extracted VDTA | 20 / 19 | 0.68 / -0.70 | 0.991 / 0.989 | pass |
| fast_hot_wcs | EKV form, extracted VDTA | 37 / 37 | -0.23 / 0.25 | 0.991 / 0.993 | pass |

The proportional law missed where fast gm/C calls for low codes, at which fo rises faster than IB. The EKV-form law follows that droop, and every crossing now lands within 0.75 % of its target.

## 5. Not run

The thd, drift, power, tuning and headroom benches and the mismatch samples were not run at the crossings. The block testbenches and the filter benches of sections 2 and 3 ran on the schematic VDTA with the first Q-centring sizes, and were not repeated with the extracted VDTA.

## 6. Second cut

After the second cut (the transconductors and capacitors scaled by 1.5, the
loads and mirrors lengthened, the power-down switches and the cascoded
buffers), every bench of the crossing configuration was run again outside CI
on the circuits of commit c9a41cc, with `signoff sim
signoff/crossings/crossings.toml gm_law range response step transient
squarer_block gm_cell_block cap_bank_block trim_dac_block sf_buffer_block
--corner fast_hot_low,slow_cold_bcs,fast_cold_wcs,fast_hot_wcs --samples 0`,
and the trim bench with `make crossings-trim`. The rows of the configuration
read as below.

| Row | fast_hot_low | slow_cold_bcs | fast_cold_wcs | fast_hot_wcs | Limit |
|---|---|---|---|---|---|
| gm_linearity (%) | 4.79 | 5.76 | 6.52 | 4.79 | ≤ 10 |
| range_ratio | 1.996 | 1.994 | 1.997 | 1.997 | 1.88 to 2.12 |
| passband (dB) | -1.56 | -1.56 | -1.49 | -1.57 | ≥ -4 |
| stability (%) | 16.2 | 16.6 | 16.4 | 16.0 | ≤ 30 |
| function_corners (dB) | -1.61 | -1.61 | -1.51 | -1.58 | ≥ -4 |
| fo_trimmed_low (%) | -0.23 | -0.65 | +0.12 | -0.55 | ±2 |
| fo_trimmed_high (%) | -0.48 | -1.05 | -0.11 | -0.66 | ±2 |
| q_low | 1.011 | 1.005 | 0.993 | 0.995 | 0.85 to 1.15 |
| q_high | 1.023 | 1.011 | 0.987 | 0.994 | 0.85 to 1.15 |
| cap_bank_leaker (MΩ) | 2.10 | 2.83 | 4.71 | 3.47 | ≥ 2 |
| cap_bank_residual (fF) | 64.9 | 64.3 | 63.7 | 64.1 | ≤ 60 |

Every row but cap_bank_residual is met. The residual of the switched-off
half grew with the larger bottom plates and the wider range switch, and
misses the 60 fF of its row at all four crossings by 3.7 to 4.9 fF. Its
effect is already inside the range ratio, which the switched trim unit sets
at 1.994 to 1.997 here and 1.995 to 1.997 at the corners. The 60 fF was set
for the 6 pF bank, so against the 9 pF bank the same share of the capacitance
would be 90 fF, but the row is kept as it is and the miss stands in
signoff/pending until the banks are drawn, where the bottom-plate parasitic
is extracted rather than estimated.

## 7. After the repairs before drawing

After the output followers were resized and the range hold was added, three
benches were run again at the four crossings, outside CI. The range ratio
fell from about 1.996 to about 1.98, at the crossings as at the corners,
because fo at code 32 and tt fell by about 0.7 % in the low range and 1.4 %
in the high range (response bench, CI runs of c9a41cc and b0720ff), as about
60 fF more of fixed capacitance on each node would give; which device adds
it was not isolated.

| Figure | fast_hot_low | slow_cold_bcs | fast_cold_wcs | fast_hot_wcs | Command, commit |
|---|---|---|---|---|---|
| cap_bank_residual (fF) | 64.9 | 64.3 | 63.7 | 64.1 | `cap_bank_block`, e749b6f |
| range_ratio | 1.980 | 1.979 | 1.984 | 1.985 | `range`, e749b6f |
| trim code low / high | 24 / 24 | 15 / 15 | 20 / 21 | 37 / 38 | `make crossings-trim`, d10ef23 |
| fo error low / high (%) | +0.67 / -0.35 | +0.63 / -0.49 | -0.54 / +0.46 | +0.14 / +0.72 | same |
| release after ramp / pd (µs) | 3.36 / 2.40 | 3.48 / 2.67 | 3.39 / 2.62 | 3.70 / 2.71 | `range_change`, 6b22e04 |
| range_change_departure (mV) | 15.2 | 13.3 | 13.4 | 13.8 | same |
| range_change_recovery (µs) | 0.18 | 0.15 | 0.16 | 0.18 | same |

The residual is unchanged, so the pending row on it stands. The range-change
rows are met at every crossing.
