# Donquad tunable biquad, IHP SG13G2

## 1 Description

Donquad is a continuous-time biquad for the baseband of a radio receiver. It
takes one input and gives simultaneous lowpass, bandpass and highpass outputs
at Q = 1, with fo set by a 6-bit trim code from 2.6 to 7.4 MHz in the low range
and twice that in the high range (typical process, 3.3 V, 27 C). Two voltage
differencing transconductance amplifiers (VDTA) and two grounded capacitors
form the multifunction filter of Tangsrirat, "Linearly Tunable CMOS Voltage
Differencing Transconductance Amplifier (VDTA)", section 6. Each of the four
transconductors takes its tail current from a MOS translinear squarer, so the
tail is IB²/IA and gm = Km·IB is linear in the trim current IB. One trim DAC
gives the same IB to all four transconductors. A power-down pin stops every
current.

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

   bp and lp each carry a capacitor bank of 8.3 pF, halved by range once
   the range hold has seen both settle, and lp 1.28 pF more to centre Q
   lp, bp, hp --> cascoded source followers --> output pins, 2 pF each
```

With F the input stage (p, n to z) and S the second stage (z to x+ and x-) of
each VDTA, the node equations give

    D(s) = s² + s·gmF2·gmS2/(gmS1·C1) + gmF1·gmF2·gmS2/(gmS1·C1·C2)
    HP = H0·s²/D,   BP = H0·s·(gmF2/C1)/D,   LP = H0·(gmF2·gmS2/(C1·C2))/D,   H0 = gmF1/gmS1

so that equal gm and C1 = C2 = C give ωo = gm/C, Q = 1 and H0 = 1. The
sensitivity of ωo and Q to each gm and each capacitor is ±1/2. The range pin
switches the bottom plate of part of each capacitor bank, which halves both
integrating capacitors and doubles fo, with the transconductor currents
unchanged. A source follower with a cascode on its drain buffers each output,
so the supply does not reach the pins through the follower.

## 2 Pins

The top level (subcircuit donquad) has the pins below.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V, ground |
| iref | input | 10 µA reference current into the IP, taken to vss in power-down |
| vcm | input | 1.65 V common mode, gate loads only |
| in | input | signal, DC level at vcm |
| lp, bp, hp | output | buffered outputs, DC level near 0.8 V at tt, held near vss in power-down |
| code0 to code5 | input | trim code, IB = (42 + code)·0.5 µA, static CMOS levels of the vdd domain |
| range | input | 0 low range, 1 high range (half the capacitance), static CMOS level; read once the hold after the supply ramp or pd has ended (section 6) |
| pd | input | 1 power-down, 0 operation, static CMOS level |

## 3 Operating conditions

The figures of this datasheet hold under the conditions below, which are also
those of every testbench.

| Parameter | Condition |
|---|---|
| supply | 3.0 to 3.6 V |
| temperature | -40 to 85 C |
| iref | 10 µA |
| vcm | 1.65 V |
| input source | 1 kΩ, DC level at vcm, 100 mVpp largest signal for the specification's rows |
| output loads | 2 pF on each of lp, bp and hp |
| code, range and pd | static, driven through 1 kΩ with 1 ns edges |
| supply ramp | 1 µs, with vcm and iref rising with vdd (section 6 for slower ramps) |

The sign-off corners are listed below. Passives (resistors, MIM capacitors)
follow the transistors at each corner. The four crossings of the passives
against the transistors, supply and temperature were run outside CI
(section 10).

| Corner | Process | vdd (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| tt | tt | 3.3 | 27 | typical |
| slow_cold | ss | 3.0 | -40 | wcs |
| slow_hot | ss | 3.0 | 85 | wcs |
| fast_cold | ff | 3.6 | -40 | bcs |

## 4 Electrical characteristics

The table below is taken from the CI run of commit d738043 (`.ci/run` on a
fresh clone, `signoff run signoff/donquad.toml`, 2026-12-25). "Extracted
filter" means the whole filter as drawn: every block as extracted from its
layout and the top level's own wiring as extracted from the top cell
(section 12). The sign-off
tool's own table labels these figures "on the schematic", because the
configuration is of kind models. "Model" figures come from the model of
section 11, fitted in the same run. Mismatch rows give the range over 10
samples at each corner, and leaker_fast_hot is taken at 85 C and 3.0 V on the
fast_cold process and passives, power_down_current_fast_hot at 85 C on the
fast_cold process, passives and supply. Rows marked "own row" are the
project's additions to the specification's limits.

| Row | Limit | tt | slow_cold | slow_hot | fast_cold | From | Status |
|---|---|---|---|---|---|---|---|
| gm_linearity (%) | ≤ 10 | 5.65 | 5.76 | 4.40 | 6.52 | extracted filter | met |
| fo_trimmed_low (%) | ±2 | -0.730 | -0.651 | -0.264 | -0.898 | extracted filter | met |
| fo_trimmed_high (%) | ±2 | 0.614 | 0.802 | -0.336 | 0.620 | extracted filter | met |
| q_low | 0.85 to 1.15 | 0.996 | 0.987 | 0.985 | 1.01 | extracted filter | met |
| q_high | 0.85 to 1.15 | 0.997 | 0.981 | 0.985 | 1.01 | extracted filter | met |
| range_ratio | 1.88 to 2.12 | 1.99 | 2.00 | 2.00 | 1.99 | extracted filter | met |
| thd_lp (dBc) | ≤ -36 | -68.0 | -68.5 | -74.7 | -65.6 | extracted filter | met |
| power (mW) | ≤ 12 | 10.27 |  |  |  | extracted filter | met |
| model_fo (%) | ≤ 3 | 0.502 | 0.535 | 1.25 | 0.674 | model against extracted filter | met |
| span_low_bottom (MHz) | ≤ 2.7 | 2.63 |  |  |  | extracted filter | met |
| span_low_top (MHz) | ≥ 7.2 | 7.36 |  |  |  | extracted filter | met |
| span_high_bottom (MHz) | ≤ 5.4 | 5.23 |  |  |  | extracted filter | met |
| span_high_top (MHz) | ≥ 14.4 | 14.7 |  |  |  | extracted filter | met |
| function_tt (dB) | ≥ -4 | -1.53 |  |  |  | extracted filter | met |
| function_corners (dB) | ≥ -4 | -1.53 | -1.53 | -1.59 | -1.47 | extracted filter | met |
| passband (dB) | ≥ -4 | -1.51 | -1.52 | -1.60 | -1.44 | extracted filter | met |
| stability (%) | ≤ 30 | 16.3 | 14.1 | 13.4 | 17.5 | extracted filter | met |
| q_low_mismatch | 0.85 to 1.15 | 0.977 to 1.02 |  |  |  | extracted filter | met |
| q_high_mismatch | 0.85 to 1.15 | 0.978 to 1.03 |  |  |  | extracted filter | met |
| fo_untrimmed_low (MHz) | reported | 5.08 | 5.00 | 3.89 | 6.70 | extracted filter | reported |
| fo_untrimmed_high (MHz) | reported | 10.1 | 9.98 | 7.77 | 13.3 | extracted filter | reported |
| drift_cold (%) | reported | 13.6 | 13.9 | 13.9 | 13.5 | extracted filter | reported |
| drift_hot (%) | reported | -11.2 | -11.4 | -11.4 | -11.1 | extracted filter | reported |
| dynamic_range (dB) | ≥ 55 | 51.2 | 52.6 | 50.5 | 52.1 | model | stretch, unmet |
| q_all_codes (%) | ≤ 10 | 1.39 | 2.78 | 2.94 | 3.55 | extracted filter | stretch, met |
| fo_low_mismatch (%), own row | ±2 | -0.666 to 0.859 |  | -0.979 to 0.914 | -1.49 to 0.209 | extracted filter | met |
| fo_high_mismatch (%), own row | ±2 | -0.443 to 1.09 |  | -0.837 to 1.17 | -1.34 to 0.896 | extracted filter | met |
| leaker_fast_hot (MOhm), own row | ≥ 2 |  |  |  | 2.11 | schematic (capacitor bank) | met |
| q_low_mismatch_ends, own row | 0.85 to 1.15 |  |  | 0.968 to 1.00 | 0.982 to 1.04 | extracted filter | met |
| q_high_mismatch_ends, own row | 0.85 to 1.15 |  |  | 0.968 to 1.01 | 0.986 to 1.05 | extracted filter | met |
| thd_settled (mV), own row | ±1 | 1.3e-05 | -6e-06 | 0.00012 | -1.5e-05 | extracted filter | met |
| power_settled (%), own row | ±0.5 | -0.0011 |  |  |  | extracted filter | met |
| bp_peak_reading (%), own row | ±0.1 | -0.0662 | -0.0528 | -0.0539 | -0.0804 | extracted filter | met |
| power_corners (mW), own row | reported | 10.27 | 9.18 | 9.01 | 11.67 | extracted filter | reported |
| psrr_1mhz (dB), own row | ≥ 40 | 49.4 | 49.3 | 48.1 | 49.9 | extracted filter | met |
| large_signal_input (mVpp), own row | reported | 1282 | 1257 | 1302 | 927 | extracted filter | reported |
| power_down_current (µA), own row | ≤ 1 | 0.126 |  |  |  | extracted filter | met |
| power_down_current_corners (µA), own row | reported | 0.126 | 0.0921 | 0.149 | 0.0962 | extracted filter | reported |
| power_down_current_fast_hot (µA), own row | reported |  |  |  | 0.166 | extracted filter | reported |
| power_down_iref (V), own row | ≤ 1 | 0.0056 | 0.005 | 0.0075 | 0.0041 | extracted filter | met |
| wake_up (µs), own row | ≤ 5 | 3.99 | 4.24 | 4.14 | 4.34 | extracted filter | met |
| range_change_departure (mV), own row | ≤ 60 | 9.11 | 11.4 | 5.76 | 10.9 | extracted filter | met |
| range_change_recovery (µs), own row | ≤ 2 | 0.150 | 0.180 | 0.0800 | 0.130 | extracted filter | met |

At slow_cold and slow_hot the step of the stability testbench comes at 4 µs,
about when the range hold releases there (section 6), before the filter has
settled, so those two figures read low against a settled filter.

The specification's 19 binding rows and every own row are met at every
corner after the 1 µs supply ramp. The row range_change_departure fails after
a 20 µs or 100 µs ramp (section 6). The stretch row dynamic_range reads 50.4
to 52.6 dB against 55 dB and is printed unmet (section 13).

The supply power at code 63, the largest, is printed at every corner by the
row power_corners. It is 10.27 mW at tt and largest at fast_cold, 11.67 mW at
3.6 V, against the specification's 12 mW at tt. The three output followers
draw 40 µA (lp), 110 µA (bp) and 40 µA (hp). The bp follower's pole (172 MHz
at tt and 151 MHz at slow_hot in the buffer's block testbench, note Power
margin: output followers sized per output) moves the bandpass peak that the trim reads at the
bp pin by -0.048 to -0.073 % against the peak at the filter's own node, the
row bp_peak_reading, in the worse range at each corner. The planted faults were caught in the same run
(section 12).

The drawn VDTA has its own configuration (signoff/vdta.toml), which gave
SIGNOFF PASS in the same run, with the rows below on its extracted netlist.

| Row | Limit | tt | slow_cold | fast_cold | Status |
|---|---|---|---|---|---|
| gm_linearity_vdta (%) | ≤ 10 | 5.65 | 5.76 | 6.52 | met |
| tie_distance (LU.b), violations | 0 | 0 | 0 | 0 | met |
| wide_line_spacing, violations | 0 | 0 | 0 | 0 | met |

## 5 Power-down

With pd high every current of the IP stops. The DAC takes iref to vss and
holds its mirror gates on their off rails, the squarers, transconductors and
buffers put every bias gate on its rail, the termination stacks and the x+
dummy are opened, and each buffer pulls its core node and its pin to vss. The
supply current and the wake-up below come from the power-down bench of the
run in section 4, which powers the filter up, holds pd high from 6 to 16 µs
and releases it, with a 20 mVpp tone at the trimmed fo on in. The current is
averaged 8 to 10 µs after pd rises, without the reference current. The wake-up
is the time after pd falls from which the phase of bp against in at the
trimmed fo stays within 1° of its value before power-down, about 0.9 % of fo.

The power-down figures of the run are listed below. The pins sit below 2 µV
at every corner 8 µs into power-down, and the current is the larger of the two
ranges' (they agree within 1.1 nA). In the high range the wake-up includes the
hold of section 6, which ends 2.3 to 3.3 µs after pd falls.

| Corner | Supply current (µA) | iref (mV) | Wake-up, low range (µs) | Wake-up, high range (µs) |
|---|---|---|---|---|
| tt | 0.122 | 5.6 | 3.79 | 3.57 |
| slow_cold | 0.090 | 5.0 | 3.94 | 3.72 |
| slow_hot | 0.146 | 7.5 | 3.89 | 3.67 |
| fast_cold | 0.095 | 4.1 | 4.04 | 3.87 |
| ff, 3.6 V, 85 C | 0.168 | | | |

The wake-up is set by the trim DAC's gates, which settle 2.3 to 2.8 µs after
pd falls, and the squarers' IA inputs, which hold about 13,500 µm² of gate.

A pin held by the next stage sees the pull-down of about 30 kΩ in
power-down. After pd falls the filter is held in the low range until bp and
lp have settled, as after the supply ramp (section 6).

## 6 Range change

The range pin switches the bottom plates of part of each capacitor bank. In
the high range those plates are open, and if they were open while the
integrating nodes rise, after the supply ramp or after pd falls, they would
rise with them and decay only through their leakers (14.6 µs at tt), so a
later fall of range would dump about half a volt onto bp and lp. The filter
therefore holds every range switch closed, whatever the range pin says, until
bp and lp have settled near vcm. One comparator for each node, with a window
of about 60 mV below vcm (48 mV at -40 C), charges an integrating capacitor
while its node lies above vcm less the window and discharges it while the
node lies below, so the hold ends once both nodes have stayed in the window
for about 1 µs, or, with a signal on them, once each spends more than half of
its period there. The hold starts with the supply ramp and again with
every rise of pd, and it ends on the nodes themselves, not on a time. The
hold does not wait for the supply or vcm to reach their levels. With a supply
ramp of some tens of µs it can end during the ramp, the switched plates then
rise with bp and lp, and a range change before their leakers have discharged
them steps bp and lp by far more than after a 1 µs ramp. After a 20 µs or a
100 µs ramp at tt, with range falling 1 µs after it, range_change_departure
fails. The figures of this section are for the 1 µs ramp. Until the hold
ends the filter runs in the low range. Once released, the comparators that
sense the nodes are switched off, and only the signal itself sits on an open
plate, so a range change steps bp and lp by up to about half the change of
the signal since the release.

The range-change bench runs the filter at code 32 with 100 mVpp at 1 MHz on
in, from the supply ramp with pd high from 9.5 to 10 µs, three times: in the
high range throughout, in the low range throughout, and with range falling
0.1 µs after each release of the hold and rising 2.2 µs later. Each change is
compared with the run that sits in its new range: the departure is the
largest difference of lp, the recovery the time after which lp stays within
1 mV of it. The figures of the run of section 4 are listed below.

| Corner | Release after the ramp (µs) | Release after pd falls (µs) | Departure, largest (mV) | Recovery, longest (µs) |
|---|---|---|---|---|
| tt | 3.47 | 2.50 | 15.2 | 0.18 |
| slow_cold | 4.14 | 3.33 | 9.1 | 0.17 |
| slow_hot | 3.99 | 2.88 | 10.9 | 0.20 |
| fast_cold | 3.11 | 2.32 | 11.8 | 0.13 |

The release times count from the start of the 1 µs supply ramp and from the
fall of pd. The rows range_change_departure and range_change_recovery allow
60 mV and 2 µs. At the four crossings of section 3 (`signoff sim
signoff/crossings/crossings.toml range_change`, outside CI, same circuits as
commit e749b6f) the departure was 13.3 to 15.2 mV and the recovery 0.15 to
0.18 µs. With six mismatch samples at slow_cold and at fast_cold
(outside CI, commit d10ef23, with one comparator for both nodes) every sample
released, within 0.1 µs of the nominal time, with departures of 9.0 to
12.4 mV (note Capacitor bank: range hold after power-up and power-down).

With the hold removed (the planted fault of section 12) the departure is
810 to 908 mV in the same run. With larger tones on in from power-up (the same bench with
its tone changed in a scratch copy, outside CI, commit 055eae7) the hold
released at every corner, at the times below (after the ramp / after pd
falls, µs).

| Input on in | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| 1 Vpp at 100 kHz | 3.45 / 2.47 | 3.96 / 3.13 | 3.88 / 2.77 | 3.09 / 2.31 |
| 1 Vpp at 1 MHz | 3.46 / 2.49 | 5.46 / 4.55 | 4.44 / 3.40 | 3.14 / 2.30 |
| 500 mVpp at 5 MHz | 3.58 / 2.70 | 5.57 / 5.16 | 4.10 / 3.00 | 3.27 / 2.49 |

With such a tone the departure at a range change is the tone's own step on
the open plate, up to 217 mV with 500 mVpp at 5 MHz. A signal that is not
symmetric about vcm, or a node held outside the window, can keep the filter
in the low range; the hold has no time-out (section 13).


## 7 Supply rejection

The supply rejection bench trims the low range to 4.5 MHz and drives vdd with
a small signal. The table gives the gain from vdd to each output and the
rejection against that output's largest signal gain (the lowpass peak,
bandpass peak and highpass passband).

| Corner | Code | lp at 10 kHz / 1 MHz / 4.5 MHz (dB) | bp (dB) | hp (dB) |
|---|---|---|---|---|
| tt | 24 | 57.4 / 54.9 / 49.3 | 69.1 / 61.5 / 46.0 | 69.5 / 77.9 / 48.2 |
| slow_cold | 26 | 58.2 / 53.4 / 49.6 | 66.2 / 58.8 / 46.6 | 69.2 / 68.4 / 50.0 |
| slow_hot | 43 | 53.6 / 52.0 / 49.1 | 65.5 / 58.0 / 46.2 | 67.7 / 67.9 / 48.9 |
| fast_cold | 10 | 59.2 / 55.9 / 48.6 | 64.5 / 62.7 / 45.2 | 65.3 / 74.0 / 46.9 |

The gain from vdd to the pins is 0.1 to 2.4 mV/V up to 1 MHz and 3.2 to 5.1
mV/V at 4.5 MHz, where the filter core's own supply paths peak with the
bandpass.

The cascode on each follower's drain holds the follower's own gain from vdd
near 1 mV/V, so the rejection is that of the filter core.

## 8 Large signals

The specification's rows hold at 100 mVpp. The large-signal bench trims the
low range to 4.5 MHz and steps a 1 MHz tone at in from 100 mVpp to 1.6 Vpp,
taking the lowpass THD over 2 µs at each amplitude. The input at which the
THD reaches -40 dBc is interpolated between the steps.

| Corner | THD at 100 mVpp (dBc) | at 400 mVpp | at 1 Vpp | Input for -40 dBc (mVpp) | Dynamic range at that input (dB) |
|---|---|---|---|---|---|
| tt | -68.0 | -55.3 | -44.6 | 1280 | 73.3 |
| slow_cold | -68.7 | -56.0 | -44.8 | 1294 | 74.9 |
| slow_hot | -73.6 | -62.4 | -50.0 | 1300 | 72.7 |
| fast_cold | -65.6 | -52.3 | -38.6 | 928 | 71.4 |

The dynamic range of the specification is taken at 100 mVpp (section 4). The
last column takes the input at -40 dBc over the same model noise (lp,
integrated from 10 kHz to 20 MHz), so it is a figure of the usable range
rather than of the specification's row.

![Lowpass THD against input](plots/large_signal.png)

## 9 Typical curves

The curves below were drawn by the plot script of `make plots` from the run
folders of the run named in section 4 and of `make crossings-trim`. Each
picture names its run and corner in its footer.

The responses of the three outputs at code 32 in both ranges at tt are shown
below. The passband gain of about -1.5 dB is that of the source followers.

![Lowpass, bandpass and highpass responses](plots/responses.png)

The response bench of the same run gives the figures below at code 32, tt.
The lowpass gain is read at fo/10 and the highpass gain at 4·fo.

| Range | fo (MHz) | Q | lp (dB) | bp peak (dB) | hp (dB) |
|---|---|---|---|---|---|
| low | 5.075 | 1.001 | -1.51 | -0.75 | -0.97 |
| high | 10.062 | 1.005 | -1.53 | +0.13 | -0.68 |

The bandpass peak and the highpass passband lie above the lowpass gain, and
the bandpass peak more so in the high range. The transconductors' excess phase removes part of
the damping term of D(s), which raises Q and, by the same factor, the
bandpass peak and the highpass gain near fo. Q is centred by making lp's
capacitance larger than bp's, which lowers Q through ωo but does not restore
the damping, so the gain that the excess phase added stays. The excess phase
grows with fo, so the bandpass peak of the high range keeps about 0.9 dB more
than that of the low range. The highpass gain at 4·fo is also lowered by the
hp follower's pole, near 72 MHz at tt (note Power margin: output followers
sized per output), by about 0.3 dB at the 20 MHz of the low range and 1.2 dB
at the 40 MHz of the high range, so the hp gains of the two ranges lie closer
together.

fo against code at each corner is shown below, on the transistors and in the
model of section 11.

![fo against code](plots/fo_code.png)

gm against IB of the extracted VDTA, both stages, at each corner:

![gm against IB](plots/gm_ib.png)

The lowpass spectrum of the THD bench (100 mVpp at 1 MHz, trimmed to 4.5 MHz)
and the lowpass step response (50 mV at code 63 in the high range) at tt:

![Lowpass spectrum](plots/thd_spectrum.png)

![Step response](plots/step.png)

The step settles to 1 % of its height 0.10 µs after the edge and to 0.1 % after
0.29 µs, measured against the same run without the step
(`signoff sim signoff/donquad.toml settling --corner tt`, on the circuits of
commit e749b6f). The DC level of lp moves by +0.05 mV between 4 and 40 µs
after the supply ramp in the high range (+0.57 mV at slow_cold, +0.64 mV at
slow_hot and -0.02 mV at fast_cold, same command), against 1.57 mV before the
range hold of section 6, which keeps the switched bottom plates at vss while
the nodes rise after a 1 µs ramp.

The output noise density at lp, trimmed to 4.5 MHz at tt, on the transistors
and in the model, with its integral from 10 kHz:

![Noise density at lp](plots/noise.png)

The noise at lp, trimmed to 4.5 MHz and integrated from 10 kHz to 20 MHz,
is 92.8 µV rms on the transistors at tt (97.5 µV in the model), without the
1 kΩ source resistance, which adds 9.0 µV. Against 100 mVpp this is a dynamic
range of 51.6 dB. The transistor .noise run of the model bench splits it by
device class as below (tt, code 24).

| Devices | Noise at lp (µV rms) |
|---|---|
| PMOS loads and their copies | 57.4 |
| input pairs | 57.0 |
| NMOS output mirrors | 40.4 |
| lp output buffer | 17.1 |
| squarers | 9.4 |
| trim DAC | 6.3 |
| tail mirrors | 3.7 |
| range switches | 1.7 |
| bp and hp buffers | 0.4 |

The three steps that brought the noise down from 143.5 µV are recorded in the
note Noise: dynamic range short of the stretch row.

## 10 Trim procedure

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

    python3 -m donquad.trim --range low --known-code 21 --peak-mhz 4.2323 --temp 27 --supply 3.3
    24

The command refuses a missing, garbled or out-of-range value (temperature
outside -40 to 85 C, supply outside 3.0 to 3.6 V, a peak more than a factor of
two from the target) with a message and a non-zero exit. The law scales the
shape of fo against code through the one measured peak:

    fo(code) = fo(21) · s(code) / s(21)
    s(code)  = g(IB) · exp(-k · (IB / 52.5 µA)⁶),   g(IB) = IB² / (1 + √(1 + 4·c·IB²))

with IB = (42 + code)·0.5 µA in µA. g is the pairs' gm in the EKV form and the
exponential the compression of the top codes. c is one constant for each
range, and k is a polynomial in the test temperature and the supply, scaled by
the ratio of the typical peak at that condition to the measured one. The
constants were fitted on typical process only, so the other corners, the
crossings and the mismatch samples judge the law. The stored code is the one
whose predicted fo lies nearest the target, 4.5 MHz in the low range and
9 MHz in the high range.

The codes chosen and the trimmed errors at the corners (CI run of e749b6f)
and at the crossings (`make crossings-trim` on the same circuits) are listed
below, each range trimmed on its own. The last column gives the error of the
neighbouring code on the other side of the target.

| Condition | Process | vdd (V) | Temperature (C) | Passives | Code low / high | fo error low / high (%) | Other side, low / high (%) |
|---|---|---|---|---|---|---|---|
| tt | tt | 3.3 | 27 | typical | 24 / 25 | -0.83 / -0.03 | +0.87 / -1.72 |
| slow_cold | ss | 3.0 | -40 | wcs | 26 / 26 | +0.82 / -0.03 | -0.87 / -1.70 |
| slow_hot | ss | 3.0 | 85 | wcs | 43 / 44 | -0.36 / +0.05 | +0.79 / -1.09 |
| fast_cold | ff | 3.6 | -40 | bcs | 10 / 11 | -0.95 / +0.15 | +1.29 / -2.07 |
| fast_hot_low | ff | 3.0 | 85 | bcs | 24 / 24 | +0.67 / -0.35 | -1.04 / +1.34 |
| slow_cold_bcs | ss | 3.0 | -40 | bcs | 15 / 15 | +0.63 / -0.49 | -1.42 / +1.54 |
| fast_cold_wcs | ff | 3.6 | -40 | wcs | 20 / 21 | -0.54 / +0.46 | +1.31 / -1.39 |
| fast_hot_wcs | ff | 3.0 | 85 | wcs | 37 / 38 | +0.14 / +0.72 | -1.20 / -0.60 |

The law takes the nearest code everywhere except fast_hot_wcs in the high
range (+0.72 % where -0.60 % was one code lower). The errors lie within
±0.75 % except in the low range at tt, slow_cold and fast_cold, where the
target falls near the middle between two codes and one DAC step is 1.7 to
2.2 % of fo, so no choice of code does better (the note Trim law and known
code, section 8). Over 10 mismatch samples at each corner the trimmed fo
stays within -1.57 to +1.16 % (low range) and -1.08 to +1.36 % (high range),
section 4, and was within -1.58 to +1.42 % over seeds 1 to 3 at slow_hot and
fast_cold on commit d10ef23, before the range hold took its two comparators
(outside CI, same note).

![Trimmed fo error](plots/trim_error.png)

A trim at 27 C leaves fo +13.6 % at -40 C and -11.2 % at 85 C (tt), so the
part must be trimmed at the temperature at which it will be used, or trimmed
again when that changes.

## 11 Model

The model (Python package donquad, module model) predicts fo, Q, the passband
gains and the output noise of every setting from block simulations made at
the same corner by the model bench of the sign-off run. Its equations are the
following.

| Quantity | Equation | Parameters from the block simulations |
|---|---|---|
| IB | IB(code) = IB(0) + code·(IB(63) - IB(0))/63, the DAC's design law | IB at codes 0 and 63 |
| gm of each stage | gm = K·IB²/(1 + √(1 + 4·c·IB²))/(1 + θ·IB), the trim law's shape with a loss at large overdrive | K, c and θ fitted on nine codes, for F, S to x+ and S to x- |
| excess phase | gm(s) = gm/(1 + s·τ) | τ from the phase of gm at 10 MHz |
| node admittances | finite output conductance and port capacitance of each stage, buffer input capacitance, wire loads | VDTA port admittances at 1 MHz, capacitor bank C and series R, the top level's own capacitors |
| outputs | the node equations of hp, bp and lp with the source resistance, solved at each frequency; fo and Q from the bandpass peak and its -3 dB points | buffer gain and pole |
| noise | each stage's output current noise S(1 + fc/f) into its node, the correlated part of S2's two outputs, the lp buffer's own noise | short-circuit output noise at 1 and 10 MHz |

The model maps codes to IB by the design law, so it sees a DAC whose bits
are wired wrongly. The model bench fits these parameters, runs the transistor
filter at all 64 codes in both ranges (a coarse sweep and a fine one around
each peak), and runs a transistor .noise analysis at the 4.5 MHz setting.

The model's figures against the transistors in the CI run of e749b6f are
listed below. The fo error is the largest over all 64 codes in both ranges,
the noise that of the 4.5 MHz setting in the low range. The last column is the
model bench's time on one core, taken from the file times of its run folder.

| Corner | fo error, largest (%) | Q error, largest (%) | Noise, model / transistors (µV) | Model against transistors (dB) | Time (s) |
|---|---|---|---|---|---|
| tt | 0.59 | 0.37 | 97.5 / 92.8 | +0.43 | 260 |
| slow_cold | 0.63 | 0.36 | 82.7 / 78.9 | +0.40 | 919 |
| slow_hot | 1.24 | 0.35 | 106.2 / 101.3 | +0.41 | 255 |
| fast_cold | 0.64 | 0.42 | 88.3 / 84.0 | +0.43 | 572 |

At slow_hot gm/IB of the VDTA falls by about 2.7 % from code 48 to code 63,
which the trim law's shape alone cannot follow. With that shape alone the
model read 3.18 % at code 63 (CI run of a53f234). The loss term θ, 0.0080/µA
at slow_hot and 0.0013/µA or less at the other corners, takes the error to
1.2 %. At the other corners the model reads fo 0.1 to 0.6 % high, most near
codes 8 to 16 and at code 63, against 0.25 to 0.32 % in the second cut (CI
run of c9a41cc); the rise came with the smaller output followers and the range
hold, and its cause was not isolated. The cold corners take about twice as
long as the others.

## 12 Layout

Every block is drawn in Magic from the PDK's device generators by its own script in layout/, and layout/donquad.tcl places the blocks and writes every top-level wire. Each block and the top level are DRC clean in the PDK's KLayout deck and match their schematics in LVS, each in its own configuration of kind analog, which gave SIGNOFF PASS in the CI run of commit d738043. The blocks and their matching are listed below.

| Block | Cell | Size (µm) | Matching |
|---|---|---|---|
| VDTA | vdta | 415 × 363 | input pairs common centroid with end dummies, tail mirrors a 3×3 array with the diode in the centre, loop devices of each squarer in isolated p-wells in common centroid with their replicas |
| trim DAC | trim_dac | 359 × 474 | the 1u/8u units of the four IB outputs in one array of 22 rows by 26 columns with dummies, columns in the order ABCDDCBA, the base and bits 1 to 5 of every output centred on the array's centre; the IA units likewise in 11 rows |
| capacitor banks | cap_pair | 186 × 145 | C1 and C2 in two rows, each part with one unit in each row at mirrored columns, so that both ranges are common centroid; the range switches in the centre gap beside their bottom plates |
| output buffers | sf_buffer_lp, _bp, _hp | 63 × 158, 78 × 158 | each follower above its sink, with its cascode beside it |
| range hold | range_hold | 47 × 159 | the node device of each comparator between its two reference units, each mirror diode beside its mirror device |
| top level | donquad | 882 × 933 | the VDTAs mirrored about the DAC's axis |

Each configuration holds the rows below on its extracted netlist at tt, slow_cold and fast_cold (the top level at tt), with the project's own limits, and the tie distance (LU.b) and wide-line spacing of the project's rule script at zero violations on every drawn cell.

| Configuration | Row | Limit | tt | slow_cold | fast_cold |
|---|---|---|---|---|---|
| signoff/trim_dac.toml | ib_inl (unit) | ≤ 0.1 | 0.00011 | 0.00017 | 0.00015 |
| signoff/trim_dac.toml | ib_dnl (unit) | ≤ 0.1 | 0.00010 | 0.00013 | 0.00017 |
| signoff/cap_pair.toml | cap_pair_residual (fF) | ≤ 60 | 58.5 | 57.4 | 58.7 |
| signoff/sf_buffer.toml | gain_lp, gain_bp, gain_hp (dB) | ≥ -2 | -1.53 to -1.54 | -1.53 to -1.55 | -1.46 to -1.47 |
| signoff/sf_buffer.toml | pole_lp (MHz) | ≥ 60 | 81.2 | 95.1 | 96.8 |
| signoff/sf_buffer.toml | pole_bp (MHz) | ≥ 135, ≥ 181 at fast_cold | 170 | 193 | 197 |
| signoff/sf_buffer.toml | pole_hp (MHz) | ≥ 60 | 71.7 | 82.0 | 83.9 |
| signoff/range_hold.toml | release_delay (µs) | ≤ 2 | 0.37 | 1.05 | 0.22 |
| signoff/vdta.toml | gm_linearity_vdta (%) | ≤ 10 | 5.65 | 5.76 | 6.52 |
| signoff/macro.toml | fo_trimmed_low_macro, fo_trimmed_high_macro (%) | ±2 | -0.76, +0.56 | | |
| signoff/macro.toml | q_low_macro, q_high_macro | 0.85 to 1.15 | 0.996, 0.997 | | |

![The drawn top level](donquad_layout.png)

The upper row holds the two VDTAs, VDTA1 mirrored, with a 24 µm gap between them; the lower row holds the trim DAC on the axis, the capacitor banks, the range hold and the Q-centring capacitor on its left and the three buffers and the load of VDTA1's unused x+ on its right. The blocks meet in two routing channels of Metal3 tracks with Metal4 drops. The filter nodes run between grounded tracks, the outputs lp, bp and hp leave on their own tracks to the right edge, away from the code, range and pd lines, which enter at the left edge. The supply rings are Metal1 and Metal2, vss outside. The pins are listed in section 2; in, vcm, iref, code0 to code5, range and pd are on Metal3 at the left edge, lp, bp and hp on Metal3 at the right edge, vss on the Metal2 ring and vdd on Metal3 at the bottom edge. About two fifths of the lower row, beside and below the smaller blocks, is empty, because the trim DAC sets its height.

The IP is handed over as GDS and LEF (`make macro` writes build/gds/donquad.gds and build/lef/donquad.lef; the LEF passes the sign-off tool's lef check), the netlists in cells/, the model of section 11, this datasheet and the xschem symbol xschem/donquad.sym, whose pins a test checks against cells/donquad.spice.

Every figure of section 4 comes from the filter benches of signoff/donquad.toml, which simulate the blocks as extracted, with their parallel fingers merged, and the top level's own wiring, which Magic extracts from the top cell without its blocks. The wiring adds 90 fF to hp_core, 108 fF to bp_core, 120 fF to lp_core and 39 fF to in. The top level's own rows come from the whole top level extracted flat. An operating point and an AC sweep of the flat extracted top level take 5.5 s at tt on one core (the note Layout: the drawn top level, section 3).

The planted faults were caught in the same run. {FAULTS}

## 13 Limitations

The following points are open or reported.

| Item | State |
|---|---|
| dynamic range | 50.4 to 52.6 dB in the model against the 55 dB stretch row, after three attempts. The pairs and the PMOS loads set the noise in about equal parts, and more capacitance with more current is closed by the power row. The row is a stretch row and is printed unmet. |
| power | 10.27 mW at tt and code 63 against 12 mW, and 11.67 mW at fast_cold and 3.6 V. The tracking loop planned next adds about 1.35 mW. |
| nominal trimmed fo | In the CI run of section 4 the trimmed fo is within ±0.75 % at tt and slow_hot, but -0.90 % at fast_cold in the low range and +0.80 % at slow_cold in the high range, at the nearest code, where one DAC step is 1.7 to 2.2 % of fo. The worst mismatch sample is -1.49 % in that run. The trim table of section 10 and the crossings are from the run of commit e749b6f, before the whole filter was drawn. |
| temperature drift | +13.6 % at -40 C and -11.2 % at 85 C after a trim at 27 C. An IA that tracks mobility would shrink it. |
| untrimmed spread | fo at code 32 spans 3.89 to 6.70 MHz over the corners, so every part must be trimmed. |
| range hold | The filter runs in the low range until bp and lp settle after the supply ramp and after pd falls, 2.3 to 4.2 µs with 100 mVpp on in and up to 5.6 µs with the larger tones of section 6. A signal that is not symmetric about vcm, or a node held outside the window, can keep it there, as the hold has no time-out. A range change with a signal present steps bp and lp by up to half the change of the signal since the release. After a supply ramp of tens of µs the hold can end before the supply is up, and a range change within a few leaker time constants then fails range_change_departure (section 6). |
| model | The model's largest fo error over all codes is 0.50 to 1.25 % over the corners in the CI run of section 4, the model reading high; the table of section 11 is from the run of commit e749b6f. |
| bank residual | The drawn banks leave 57.4 to 58.7 fF on a switched-off half against 60 fF (section 12), a margin of about 1.3 fF. |
| layout | Every block and the top level are drawn. About two fifths of the lower row is empty, because the trim DAC is taller than the blocks beside it. The plots of section 9 are from the CI run of section 4 and from `make crossings-trim` on the same circuits; the crossing figures of sections 6 and 10 were last run before the whole filter was drawn (commit e749b6f). |
| operating point at -40 C | Every run without a noise analysis uses ngspice's KLU solver, which factors the drawn filter's matrix about twenty times faster than Sparse at -40 C. At slow_cold its operating point is found only by ngspice's transient fallback after gmin and source stepping fail, which the sign-off tool notes for the range and response benches; an AC run at code 24 gave the same peak to seven digits under both solvers (the note Layout: the drawn top level, section 3). |
| range hold window | The comparators' pairs run in moderate inversion, so a node more than 100 mV below vcm can still release the hold at tt and fast_cold, against the 60 mV planned, and the release comes 0.22 µs after a clean arrival at fast_cold, about the length of the overshoot it was meant to outlast (note Range hold: the drawn cell). The range-change rows are met at every corner. |
