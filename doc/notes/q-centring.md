# Q centring by the capacitor totals

## 1. Observation

The first schematic read Q above 1 in both ranges, and about twice as far above in the high range. `signoff sim signoff/donquad.toml range --corner tt` gave q_low = 1.0349 and q_high = 1.0845 at code 32, and the tuning bench (`signoff sim signoff/donquad.toml tuning --corner tt`) gave 1.0713 at code 0 and 1.0916 at code 63 in the high range. Q was thus nearly flat over the code, and its excess scaled with 1/C.

## 2. Measurement

The node admittances were taken from a scratch deck (kept under build/, not committed) that holds the filter of the top level with the VDTAs opened into their squarers and transconductors. Every element on hp, bp and lp is joined to its node through a 0 V source, which serves as an AC current probe, and the three nodes are held at 1.65 V by sources that carry the AC drive one node at a time. The self terms give each node's capacitance and conductance, and the cross terms give each transconductor's gm and delay (phase divided by ω). The deck was run with ngspice at tt, 3.3 V and 27 C, codes 0, 32 and 63, AC from 1 to 40 MHz.

The elements of each node at code 32 in the high range, read at 5 MHz, are listed below.

| Node | Element | C (fF) |
|---|---|---|
| hp | F1 z and S2 x- output drains | 4.4 each |
| hp | S1 p and F2 p pair gates | 19.0 each |
| hp | output buffer gate | 43.8 |
| hp | wire load | 60.0 |
| hp | S1 x- (the damping feedback, gm 192.7 µS) | -82.9 |
| hp | total | 67.7 |
| bp | bank 2951.7, buffer 43.8, wire 80, S2 p 19.0, F2 z 4.4 | 3098.9 |
| lp | bank 2951.7, buffer 43.8, wire 80, F1 n 19.0, S2 x+ 4.4 | 3098.9 |

The totals at bp and lp agree within 0.1 fF, and hp carries only 68 fF, because the phase of the S1 feedback cancels more than half of the 150 fF of gates, drains, follower and wire there. Neither a parasitic of 0.4 pF at hp nor unequal totals at bp and lp is present.

Each transconductor lags by a nearly constant charge, as the following table of the four stages at tt shows.

| Code | gm (µS) | Delay (ns) | gm × delay (fF) | hp (fF) |
|---|---|---|---|---|
| 0 | 99.5 | 0.79 to 0.81 | 80 | 73.1 |
| 32 | 191.5 | 0.45 to 0.46 | 87 | 67.7 |
| 63 | 279.4 | 0.32 to 0.34 | 91 | 63.2 |

## 3. Cause

The filter's response was rebuilt from the measured admittance matrix and the terms removed one at a time. The rebuilt Q is slightly below the bench's reading, which also sees the buffers and the source impedance.

| Case (tt, code 32) | Q low range | Q high range |
|---|---|---|
| measured admittances | 1.032 | 1.076 |
| transconductor phase removed | 1.002 | 1.011 |
| hp capacitance removed as well | 0.996 | 0.999 |
| bp and lp conductance removed as well | 1.009 | 1.010 |

The excess phase of the transconductors therefore gives almost all of the Q excess (3.0 % in the low range, 6.5 % in the high range), the 68 fF at hp gives 0.6 % and 1.1 %, and the finite output resistance takes about 1 % off. Because gm times the delay stays between 80 and 91 fF over the code, the phase acts like a fixed capacitance, so its effect on Q is flat over the code and doubles with the range. The delay sits inside the transconductor (its load and mirror nodes, see the note on gm_cell phase), which this fix leaves unchanged.

## 4. Fix

Since Q = √(gmF1·gmS1·C1/(gmF2·gmS2·C2)), a fixed offset of C2 over C1 cancels a term that grows as 1/C in both ranges. A cap_cmim of 0.40 pF (16.28 µm square, xcap_q) is placed at lp in the top level, and the fixed and main switched units of both banks shrink from 2.90 pF (43.92 µm) to 2.71 pF (42.43 µm), which holds fo at code 32 within 0.02 % of its old value. The bank's trim unit grows from 0.13 pF (9.4 µm) to 0.33 pF (14.68 µm) to bring the range ratio back to 2.00 at tt. The largest plate is 1800 µm², under the 5625 µm² of MIM.g. The unit and trim sizes also absorb the longer leaker that the crossing runs called for (see the note on the crossing runs). The cap_bank testbench (`signoff sim signoff/donquad.toml cap_bank_block --corner tt`) now reads 5.740 pF in the low range and 2.766 pF in the high range, with a residual of 59 fF. The planted fault of the missing range inverter was rebased onto the new cell and still fails range_ratio (0.500 at tt).

## 5. Results

The range bench before and after the change is given below (`signoff sim signoff/donquad.toml range --corner CORNER`, code 32).

| Corner | q_low before | q_low after | q_high before | q_high after | ratio after |
|---|---|---|---|---|---|
| tt | 1.0349 | 0.9998 | 1.0845 | 1.0085 | 1.9993 |
| slow_cold | 1.0304 | 0.9956 | 1.0752 | 1.0003 | 2.0031 |
| slow_hot | 1.0293 | 0.9947 | 1.0734 | 0.9992 | 2.0042 |
| fast_cold | 1.0414 | 1.0058 | 1.0972 | 1.0192 | 1.9934 |

Q over the code was read with the range bench's code parameter set by hand in a working copy (restored afterwards). Each cell gives the low range and then the high range.

| Corner | Code 0 | Code 10 | Code 21 | Code 43 | Code 63 |
|---|---|---|---|---|---|
| tt | 0.996, 0.997 | 0.998, 1.001 | 0.999, 1.005 | 1.001, 1.011 | 1.002, 1.015 |
| fast_cold | 1.001, 1.007 | 1.003, 1.012 | 1.005, 1.016 | 1.007, 1.022 | 1.009, 1.025 |
| slow_hot | 0.993, 0.988 | 0.994, 0.992 | 0.994, 0.996 | 0.995, 1.002 | 0.995, 1.005 |
| slow_cold | 0.993, 0.990 | 0.994, 0.994 | 0.995, 0.997 | 0.996, 1.003 | 0.997, 1.007 |

The other benches were run before and after the change with `signoff sim signoff/donquad.toml BENCH --corner CORNER`.

| Bench and figure | Corner | Before | After |
|---|---|---|---|
| tuning, fo low code 0 / 63 (MHz) | tt | 2.629 / 7.371 | 2.630 / 7.371 |
| tuning, fo high code 0 / 63 (MHz) | tt | 5.261 / 14.736 | 5.261 / 14.732 |
| response, passband_min_db | tt | -1.522 | -1.525 |
| response, passband_min_db | fast_cold | -1.426 | -1.429 |
| step, overshoot_pct | tt | 17.81 | 15.26 |
| step, overshoot_pct | fast_cold | 18.04 | 15.48 |
| transient, lp_gain_db | tt | | -1.555 |
| transient, lp_gain_db | fast_cold | | -1.476 |
| trim, q_low / q_high | tt | 1.034 / 1.082 | 0.999 / 1.006 |
| trim, q_low / q_high over 10 samples | tt | | 0.993 to 1.040 / 0.999 to 1.048 |
| trim, q_low / q_high | slow_cold | 1.030 / 1.073 | 0.995 / 0.998 |
| trim, q_low / q_high | slow_hot | 1.030 / 1.076 | 0.995 / 1.002 |
| trim, q_low / q_high | fast_cold | 1.038 / 1.088 | 1.003 / 1.011 |
| thd, thd_lp_dbc | tt | -65.3 | -65.1 |
| trim, fo_low_error_pct / fo_high_error_pct | tt | -1.06 / -1.05 | -1.04 / -1.05 |

The lower overshoot follows the lower Q (16.3 % for an ideal Q of 1). The trim figures come from the proportional law still in place, and the before column of the other corners and of thd is the recorded sign-off run at commit 0cd2c81. fo had to be held closely, because that law sits near a tie between codes 23 and 24 at tt: with fo 0.45 % higher it chose code 23 at -2.3 %.

## 6. Re-centring on the extracted VDTA

With the drawn VDTA in every filter bench, the wiring of the transconductors lowers their poles (see the note on the extracted VDTA), and the split input pair raises gm by 0.5 to 1.6 %. `signoff sim signoff/donquad.toml range --corner tt` then read q_low = 1.0106 and q_high = 1.0329, and the tuning bench read 2.677 MHz at code 0 in the low range and 5.366 MHz in the high range, within 0.9 % and 0.6 % of the span limits of 2.7 and 5.4 MHz.

The offset at lp grew to 0.57 pF (xcap_q 19.45 µm square), the bank units to 2.66 pF (42.10 µm) and the trim unit to 0.40 pF (16.30 µm). The sizes came from the node totals implied by the measured range ratio, with fo lowered by 1.2 % in both ranges so that the span sits midway between its limits. The cap_bank testbench reference plate follows the unit size, and the planted range-inverter patch was regenerated on the new cell.

The range bench with the extracted VDTA gave the figures below (`signoff sim signoff/donquad.toml range --corner CORNER`, code 32).

| Corner | q_low | q_high | ratio | fo low (MHz) |
|---|---|---|---|---|
| tt | 0.9956 | 1.0004 | 2.0058 | 5.063 |
| slow_cold | 0.9908 | 0.9907 | 2.0093 | 5.016 |
| slow_hot | 0.9896 | 0.9891 | 2.0102 | 3.865 |
| fast_cold | 1.0027 | 1.0137 | 2.0004 | 6.750 |

The tuning bench at tt gave 2.645 and 7.332 MHz in the low range and 5.309 and 14.701 MHz in the high range at codes 0 and 63, so every span row keeps 1.7 to 2.1 % of margin, with Q from 0.989 to 1.007 at those codes.
