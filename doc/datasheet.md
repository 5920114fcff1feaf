# Donquad tunable biquad, IHP SG13G2

## 1 Description

Donquad is a continuous-time biquad for the baseband of a radio receiver. It
takes one input and gives simultaneous lowpass, bandpass and highpass outputs
at Q = 1, with fo set by a 6-bit trim code from 2.6 to 7.3 MHz in the low range
and twice that in the high range (typical process, 3.3 V, 27 C). Two voltage
differencing transconductance amplifiers (VDTA) and two grounded capacitors
form the multifunction filter of Tangsrirat, "Linearly Tunable CMOS Voltage
Differencing Transconductance Amplifier (VDTA)", section 6. Each of the four
transconductors takes its tail current from a MOS translinear squarer, so the
tail is IB²/IA and gm = Km·IB is linear in the trim current IB. One trim DAC
gives the same IB to all four transconductors.

```
                code[5:0], iref, pd
                      |
                +-----------+   IB and IA to each stage, ibuf1..3 to the buffers
                | trim DAC  |------------------------------------------------+
                +-----------+                                                |
                                                                             |
   in --> p  +---------+  z ---+--- hp -------> p  +---------+  z ---+--- bp
   lp --> n  |  VDTA1  |  x- --+        vcm --> n  |  VDTA2  |  x- --+--> hp
             +---------+  x+ --> dummy             +---------+  x+ ------> lp

   bp and lp each carry a capacitor bank of 8.3 pF, halved by range,
   and lp 1.28 pF more to centre Q
   lp, bp, hp --> source followers --> output pins, 2 pF each
```

With F the input stage (p, n to z) and S the second stage (z to x+ and x-) of
each VDTA, the node equations give

    D(s) = s² + s·gmF2·gmS2/(gmS1·C1) + gmF1·gmF2·gmS2/(gmS1·C1·C2)
    HP = H0·s²/D,   BP = H0·s·(gmF2/C1)/D,   LP = H0·(gmF2·gmS2/(C1·C2))/D,   H0 = gmF1/gmS1

so that equal gm and C1 = C2 = C give ωo = gm/C, Q = 1 and H0 = 1. The
sensitivity of ωo and Q to each gm and each capacitor is ±1/2. The range pin
switches the bottom plate of part of each capacitor bank, which halves both
integrating capacitors and doubles fo, with the transconductor currents
unchanged. A source follower buffers each output.

## 2 Pins

The top level (subcircuit donquad) has the pins below.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V, ground |
| iref | input | 10 µA reference current into the IP |
| vcm | input | 1.65 V common mode, gate loads only |
| in | input | signal, DC level at vcm |
| lp, bp, hp | output | buffered outputs, DC level near 0.8 V at tt |
| code0 to code5 | input | trim code, IB = (42 + code)·0.5 µA, static CMOS levels of the vdd domain |
| range | input | 0 low range, 1 high range (half the capacitance), static CMOS level |

## 3 Operating conditions

The figures of this datasheet hold under the conditions below, which are also
those of every testbench.

| Parameter | Condition |
|---|---|
| supply | 3.0 to 3.6 V |
| temperature | -40 to 85 C |
| iref | 10 µA |
| vcm | 1.65 V |
| input source | 1 kΩ, DC level at vcm, 100 mVpp largest signal |
| output loads | 2 pF on each of lp, bp and hp |
| code and range | static, driven through 1 kΩ with 1 ns edges |

The sign-off corners are listed below. Passives (resistors, MIM capacitors)
follow the transistors at each corner. The four crossings of the passives
against the transistors, supply and temperature were run once outside CI
(section 6).

| Corner | Process | vdd (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| tt | tt | 3.3 | 27 | typical |
| slow_cold | ss | 3.0 | -40 | wcs |
| slow_hot | ss | 3.0 | 85 | wcs |
| fast_cold | ff | 3.6 | -40 | bcs |

## 4 Electrical characteristics

The table below is taken from the CI run of commit 07072b5 (`.ci/run` on a
fresh clone, `signoff run signoff/donquad.toml`, verdict SIGNOFF OPEN with one
open item). "Extracted VDTA" means the filter with both VDTAs as extracted
from their layout and the trim DAC, capacitor banks, buffers and top level
from their schematics. The sign-off tool's own table labels these figures "on
the schematic", because the configuration is of kind models. "Model" figures
come from the model of section 7, fitted in the same run. Mismatch rows give
the range over 10 samples at each corner, and leaker_fast_hot is taken at
85 C and 3.0 V on the fast_cold process and passives. Rows marked "own row"
are the project's additions to the specification's limits.

| Row | Limit | tt | slow_cold | slow_hot | fast_cold | From | Status |
|---|---|---|---|---|---|---|---|
| gm_linearity (%) | ≤ 10 | 5.24 | 5.51 | 4.43 | 5.69 | extracted VDTA | met |
| fo_trimmed_low (%) | ±2 | 0.761 | -0.277 | -0.665 | 0.501 | extracted VDTA | met |
| fo_trimmed_high (%) | ±2 | -0.618 | 0.195 | -0.181 | 0.564 | extracted VDTA | met |
| q_low | 0.85 to 1.15 | 0.995 | 0.990 | 0.990 | 1.000 | extracted VDTA | met |
| q_high | 0.85 to 1.15 | 0.998 | 0.989 | 0.992 | 1.01 | extracted VDTA | met |
| range_ratio | 1.88 to 2.12 | 2.01 | 2.01 | 2.01 | 2.00 | extracted VDTA | met |
| thd_lp (dBc) | ≤ -36 | -65.2 | -65.2 | -67.3 | -63.1 | extracted VDTA | met |
| power (mW) | ≤ 12 | 9.46 |  |  |  | extracted VDTA | met |
| model_fo (%) | ≤ 3 | 0.628 | 0.479 | 1.55 | 0.453 | model against extracted VDTA | met |
| span_low_bottom (MHz) | ≤ 2.7 | 2.65 |  |  |  | extracted VDTA | met |
| span_low_top (MHz) | ≥ 7.2 | 7.33 |  |  |  | extracted VDTA | met |
| span_high_bottom (MHz) | ≤ 5.4 | 5.31 |  |  |  | extracted VDTA | met |
| span_high_top (MHz) | ≥ 14.4 | 14.7 |  |  |  | extracted VDTA | met |
| function_tt (dB) | ≥ -4 | -1.56 |  |  |  | extracted VDTA | met |
| function_corners (dB) | ≥ -4 | -1.56 | -1.57 | -1.64 | -1.48 | extracted VDTA | met |
| passband (dB) | ≥ -4 | -1.52 | -1.55 | -1.64 | -1.43 | extracted VDTA | met |
| stability (%) | ≤ 30 | 14.9 | 15.2 | 14.6 | 15.2 | extracted VDTA | met |
| q_low_mismatch | 0.85 to 1.15 | 0.954 to 0.990 |  |  |  | extracted VDTA | met |
| q_high_mismatch | 0.85 to 1.15 | 0.952 to 0.994 |  |  |  | extracted VDTA | met |
| fo_untrimmed_low (MHz) | reported | 5.06 | 5.02 | 3.87 | 6.75 | extracted VDTA | reported |
| fo_untrimmed_high (MHz) | reported | 10.2 | 10.1 | 7.77 | 13.5 | extracted VDTA | reported |
| drift_cold (%) | reported | 14.5 | 14.7 | 14.7 | 14.5 | extracted VDTA | reported |
| drift_hot (%) | reported | -11.6 | -11.7 | -11.7 | -11.5 | extracted VDTA | reported |
| dynamic_range (dB) | ≥ 55 | 48.0 | 49.3 | 47.0 | 49.1 | model | stretch, unmet |
| q_all_codes (%) | ≤ 10 | 1.13 | 1.92 | 2.16 | 2.02 | extracted VDTA | stretch, met |
| fo_low_mismatch (%), own row | ±2 | -0.861 to 0.587 |  | -1.85 to 0.157 | -1.17 to 1.67 | extracted VDTA | met |
| fo_high_mismatch (%), own row | ±2 | -0.786 to 0.403 |  | -2.43 to -0.062 | -1.10 to 2.14 | extracted VDTA | unmet, pending |
| leaker_fast_hot (MOhm), own row | ≥ 2 |  |  |  | 2.11 | schematic (capacitor bank) | met |
| q_low_mismatch_ends, own row | 0.85 to 1.15 |  |  | 0.957 to 0.995 | 0.941 to 0.996 | extracted VDTA | met |
| q_high_mismatch_ends, own row | 0.85 to 1.15 |  |  | 0.955 to 0.998 | 0.943 to 1.00 | extracted VDTA | met |

The specification's 19 binding rows are met at every corner. The stretch row
dynamic_range is unmet by 5.7 to 8.0 dB (section 9), and the project's own row
fo_high_mismatch misses by up to 0.43 % in 2 of 30 samples and is open
(section 9). The planted faults were caught in the same run: with bits 4 and 5
of the trim DAC exchanged, model_fo reads 30.0 to 32.0 %, and with the range
inverter left out, range_ratio reads 0.50.

The drawn VDTA has its own configuration (signoff/vdta.toml), which gave
SIGNOFF PASS in the same run, with the rows below on its extracted netlist.

| Row | Limit | tt | slow_cold | fast_cold | Status |
|---|---|---|---|---|---|
| gm_linearity_vdta (%) | ≤ 10 | 5.24 | 5.51 | 5.69 | met |
| tie_distance (LU.b), violations | 0 | 0 | 0 | 0 | met |
| wide_line_spacing, violations | 0 | 0 | 0 | 0 | met |

## 5 Typical curves

The curves below were drawn by `make plots` from the run named in section 4.
Each picture names its run and corner in its footer.

The responses of the three outputs at code 32 in both ranges at tt are shown
below. The passband gain of about -1.5 dB is that of the source followers.

![Lowpass, bandpass and highpass responses](plots/responses.png)

fo against code at each corner is shown below, on the transistors and in the
model of section 7.

![fo against code](plots/fo_code.png)

gm against IB of the extracted VDTA, both stages, at each corner:

![gm against IB](plots/gm_ib.png)

The lowpass spectrum of the THD bench (100 mVpp at 1 MHz, trimmed to 4.5 MHz)
and the lowpass step response (50 mV at code 63 in the high range) at tt:

![Lowpass spectrum](plots/thd_spectrum.png)

![Step response](plots/step.png)

The output noise density at lp, trimmed to 4.5 MHz at tt, on the transistors
and in the model, with its integral from 10 kHz:

![Noise density at lp](plots/noise.png)

The noise at lp, trimmed to 4.5 MHz and integrated from 10 kHz to 20 MHz,
is 143.5 µV rms on the transistors at tt (141.4 µV in the model), without the
1 kΩ source resistance, which adds 9.0 µV. Against 100 mVpp this is a dynamic
range of 47.8 dB. The transistor .noise run splits it by device class as
below (tt, code 25).

| Devices | Noise at lp (µV rms) |
|---|---|
| PMOS loads and their copies | 95.3 |
| input pairs | 70.2 |
| NMOS output mirrors | 65.3 |
| lp output buffer | 39.3 |
| trim DAC, through the tail currents | 25.2 |
| squarers | 11.6 |
| tail mirrors | 4.0 |
| range switches | 2.2 |
| MIM series resistance and leakers | 0.1 |

## 6 Trim procedure

Each range is trimmed on its own, once, at the test condition, and its code is
stored for use with that range.

1. Apply the supply, iref and vcm, set the range pin to the range, and set the
   code pins to the known code 21.
2. Drive in with a small sine (10 to 50 mVpp) and find the frequency of the
   largest amplitude at bp.
3. Run the trim command with the range, the known code, the peak in MHz, the
   test temperature and the supply. It prints the code to store.
4. Repeat for the other range.

An example for the low range at tt:

    python3 -m donquad.trim --range low --known-code 21 --peak-mhz 4.231 --temp 27 --supply 3.3
    25

The command refuses a missing, garbled or out-of-range value (temperature
outside -40 to 85 C, supply outside 3.0 to 3.6 V, a peak more than a factor of
two from the target) with a message and a non-zero exit. The law scales the
shape of fo against code through the one measured peak:

    fo(code) = fo(21) · g(IB(code), c) / g(IB(21), c),   g(IB, c) = IB² / (1 + √(1 + 4·c·IB²))

with IB = (42 + code)·0.5 µA in µA, and ln c quadratic in the test temperature
and linear in the supply, with one set of constants for each range. The
constants were fitted on typical process only, so the other corners, the
crossings and the mismatch samples judge the law. The stored code is the one
whose predicted fo lies nearest the target, 4.5 MHz in the low range and
9 MHz in the high range.

The codes chosen and the trimmed errors at the corners (CI run of 07072b5)
and at the crossings (`make crossings-trim` on the same commit) are listed
below, each range trimmed on its own.

| Condition | Process | vdd (V) | Temperature (C) | Passives | Code low / high | fo error low / high (%) |
|---|---|---|---|---|---|---|
| tt | tt | 3.3 | 27 | typical | 25 / 24 | +0.76 / -0.62 |
| slow_cold | ss | 3.0 | -40 | wcs | 25 / 25 | -0.28 / +0.20 |
| slow_hot | ss | 3.0 | 85 | wcs | 43 / 43 | -0.67 / -0.18 |
| fast_cold | ff | 3.6 | -40 | bcs | 10 / 10 | +0.50 / +0.56 |
| fast_hot_low | ff | 3.0 | 85 | bcs | 24 / 24 | +0.12 / +0.21 |
| slow_cold_bcs | ss | 3.0 | -40 | bcs | 14 / 14 | -0.75 / -0.68 |
| fast_cold_wcs | ff | 3.6 | -40 | wcs | 20 / 19 | +0.68 / -0.70 |
| fast_hot_wcs | ff | 3.0 | 85 | wcs | 37 / 37 | -0.23 / +0.25 |

![Trimmed fo error](plots/trim_error.png)

A trim at 27 C leaves fo +14.5 % at -40 C and -11.6 % at 85 C (tt), so the
part must be trimmed at the temperature at which it will be used, or trimmed
again when that changes.

## 7 Model

The model (Python package donquad, module model) predicts fo, Q, the passband
gains and the output noise of every setting from block simulations made at
the same corner by the model bench of the sign-off run. Its equations are the
following.

| Quantity | Equation | Parameters from the block simulations |
|---|---|---|
| IB | IB(code) = IB(0) + code·(IB(63) - IB(0))/63, the DAC's design law | IB at codes 0 and 63 |
| gm of each stage | gm = K·IB²/(1 + √(1 + 4·c·IB²)), the trim law's shape | K and c fitted on nine codes, for F, S to x+ and S to x- |
| excess phase | gm(s) = gm/(1 + s·τ) | τ from the phase of gm at 10 MHz |
| node admittances | finite output conductance and port capacitance of each stage, buffer input capacitance, wire loads | VDTA port admittances at 1 MHz, capacitor bank C and series R, the top level's own capacitors |
| outputs | the node equations of hp, bp and lp with the source resistance, solved at each frequency; fo and Q from the bandpass peak and its -3 dB points | buffer gain and pole |
| noise | each stage's output current noise S(1 + fc/f) into its node, the correlated part of S2's two outputs, the lp buffer's own noise | short-circuit output noise at 1 and 10 MHz |

The model maps codes to IB by the design law, so it sees a DAC whose bits
are wired wrongly. The model bench fits these parameters, runs the transistor
filter at all 64 codes in both ranges (a coarse sweep and a fine one around
each peak), and runs a transistor .noise analysis at the 4.5 MHz setting.

The model's figures against the transistors in the CI run of 07072b5 are
listed below. The fo error is the largest over all 64 codes in both ranges,
the noise that of the 4.5 MHz setting in the low range. The last column is the
model bench's time on one core, taken from its run folder.

| Corner | fo error, largest (%) | Q error, largest (%) | Noise, model / transistors (µV) | Model against transistors (dB) | Time (s) |
|---|---|---|---|---|---|
| tt | 0.63 | 0.85 | 141.4 / 143.5 | -0.13 | 159 |
| slow_cold | 0.48 | 0.80 | 120.6 / 122.6 | -0.15 | 339 |
| slow_hot | 1.55 | 0.75 | 158.3 / 161.4 | -0.17 | 148 |
| fast_cold | 0.45 | 0.94 | 124.3 / 127.1 | -0.19 | 301 |

The fo error follows the residual of the gm law's fit over the code, positive
at both ends and negative in the middle, and is largest at slow_hot. The cold
corners take about twice as long as the others.

## 8 Layout

The VDTA is drawn in Magic from the PDK's device generators and is DRC clean
in the PDK's KLayout deck and LVS clean against its schematic. Its input pairs
are common centroid with end dummies, its tail mirrors a 3×3 array with the
diode in the centre, and the loop devices of each squarer sit in isolated
p-wells, matched at pocket level in common centroid with their replicas. Every
filter bench simulates its extracted netlist, with Magic's parallel fingers
merged into one device each (the wiring capacitance is kept whole).

![The drawn VDTA](vdta_layout.png)

The VDTA measures 61,577 µm². Magic extracts 326 MOS and 3,759 fF of wiring
capacitance from it, and the merged netlist holds 65 MOS with the same
wiring. The trim DAC, the capacitor banks, the output buffers and the top
level are simulated from their schematics, with estimated wire loads on the
top-level nets.

## 9 Limitations

The following points are open or reported.

| Item | State |
|---|---|
| dynamic range | 47.0 to 49.3 dB in the model against the 55 dB stretch row. The PMOS loads and NMOS mirrors of the transconductors add more noise than the pairs, and the lp buffer's bias adds a white floor at the pin. The row is a stretch row and is printed unmet. |
| trimmed fo under mismatch | The project's own row fo_high_mismatch misses by up to 0.43 % at slow_hot and 0.14 % at fast_cold, and fo_low_mismatch misses in another draw of samples. The squarers' pedestal mismatch is not cancelled between the known code and the chosen code. The fix is a larger pedestal replica, which means redrawing the squarers. |
| temperature drift | +14.5 % at -40 C and -11.6 % at 85 C after a trim at 27 C. An IA that tracks mobility would shrink it. |
| untrimmed spread | fo at code 32 spans 3.87 to 6.75 MHz over the corners, so every part must be trimmed. |
| layout | Only the VDTA is drawn. The trim DAC, capacitor banks, buffers and top-level wiring are simulated from their schematics with estimated wire loads. |
