# Power margin: output followers sized per output

## 1 Finding

The filter drew 11.73 mW at code 63 and tt against the 12 mW of the
specification. The tuning loop planned for tracking mode adds about 1.35 mW,
so the filter alone must stay at or below 10.4 mW at tt. The three output
followers drew 200 µA each, and each buffer another 20 µA in its reference,
cascode bias and DAC leg, about 2.2 mW in all. They were sized for a pole of
215 MHz into 2 pF, far above the 14.8 MHz top fo, because the bandpass peak
that the trim reads moves with the bp follower's pole.

## 2 Change

Each output now sets its own follower current and width through the
parameters fingers (sink fingers of 1.25 µA) and follower (10 µm fingers of
the follower and of its cascode). The reference of every buffer runs at
2.5 µA and its cascode bias copy at 2.5 µA, and the trim DAC's three buffer
legs give 2.5 µA each instead of 10 µA. The resistors of the sink mirror keep
0.2 V across them, so the sink's degeneration and headroom are unchanged, and
the gate filter is 35 kΩ of rhigh with 1 pF of MIM.

The following table lists the three buffers.

| Output | Sink fingers | Current (µA) | Follower | Reason |
|---|---|---|---|---|
| lp | 32 | 40 | 160 µm | follower noise sets the lp buffer's share of the dynamic range |
| bp | 88 | 110 | 160 µm | peak reading of the trim within 0.1 % |
| hp | 32 | 40 | 80 µm | pole near 70 MHz, five times the top fo, with half the input capacitance |

The bp pole falls below the 200 MHz of the budget (172 MHz at tt, 151 MHz at
slow_hot), so the trim bench now reads the bandpass peak at the known code at
the bp pin and at bp_core in one AC run, and the project's own row
bp_peak_reading holds their difference within 0.1 % in both ranges. A first-order
pole at fp moves a peak of Q = 1 down by about (fo/fp)²/4, so the high range at
fast_cold, with the highest known-code fo (11.1 MHz), is the worst case.

A narrower lp follower (80 µm) was simulated as well. Its input capacitance is
48 fF instead of 93 fF, but its noise at the pin rises from 17.2 µV to 19.6 µV at
tt, which takes the dynamic range on the transistors to about 51.55 dB, so the
wide follower was kept for lp.

The model now reads bp through the bp follower's own gain and pole, and loads
each node with its own buffer's input capacitance. With one lp follower for all
three outputs the model put the 82 MHz lp pole on the bandpass peak, and
model_fo rose from 0.26 % to 0.66 % at tt.

## 3 Problem met on the way

With the cascode bias copy at 1.25 µA, the power_down bench failed at
slow_cold and slow_hot with the bp phase still 1.6° off at the end of the run.
The wake-up itself was fine. The reference phase, taken 3.5 µs after the supply
ramp, was read before the bp follower had settled, because the copy charged
xc_cas (1 pF) and the PMOS gates with 1.25 µA and the follower drain was still
0.5 V low 2 µs after the ramp at slow_hot. The copy now runs at 2.5 µA with
xm_level shortened from 25 µm to 12 µm, which keeps vcas and the follower drain
within 5 mV of their former levels. The block testbench now prints the
follower drain's error 3 µs after the ramp and after pd falls, below 1 mV at
every corner. The lowpass THD at slow_hot had also read the same settling
(-61.1 dBc with 0.17 mV of drift between the halves of its window) and now
reads -74.3 dBc.

## 4 Results

The figures were taken with the extracted VDTA by
`signoff sim signoff/donquad.toml BENCH --corner tt,slow_cold,slow_hot,fast_cold --samples 0 -j 1`,
on commit cf9b47e for power, noise, psrr, thd, transient, step and power_down and on
commit da0d566 (copy at 1.25 µA, same bias levels) for trim, response and range.

| Figure | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| power at code 63 (mW) | 10.27 | 9.18 | 9.01 | 11.67 |
| bp peak reading, worse range (%) | -0.060 | -0.048 | -0.049 | -0.073 |
| lp noise at the 4.5 MHz code (µV) | 92.8 | 78.9 | 101.3 | 84.1 |
| of which the lp buffer (µV) | 17.1 | 13.8 | 19.7 | 14.2 |
| dynamic range on the transistors (dB) | 51.62 | 53.02 | 50.86 | 52.47 |
| supply rejection at 1 MHz, worst output (dB) | 54.9 | 53.4 | 51.7 | 55.9 |
| lowpass THD, 100 mVpp at 1 MHz (dBc) | -67.9 | -68.4 | -74.3 | -65.6 |
| 1 MHz lowpass gain, transient (dB) | -1.54 | -1.53 | -1.60 | -1.48 |
| start-up (µs) | 3.02 | 3.11 | 3.23 | 2.80 |
| wake-up after pd, worse range (µs) | 3.79 | 3.54 | 3.89 | 4.04 |
| supply current in power-down (µA) | 0.122 | 0.090 | 0.145 | 0.095 |
| trimmed fo, low range (%) | -0.63 | -0.69 | -1.35 | -0.72 |
| trimmed fo, high range (%) | 0.37 | 0.32 | -0.75 | 0.61 |
| passband, lowest (dB) | -1.51 | -1.52 | -1.60 | -1.44 |
| range ratio | 1.987 | 1.987 | 1.988 | 1.985 |
| lowpass step overshoot (%) | 16.0 | 14.7 | 14.0 | 17.0 |

In the filter's headroom listing at slow_cold and slow_hot (`headroom`
bench, commit cf9b47e), every buffer device keeps at least 350 mV above
saturation, the least being the PMOS cascode bias copy at slow_hot.

With ten mismatch samples (`trim --corner CORNER --seed 1`, begun on commit da0d566; the copy change of cf9b47e landed while the tt run was under way and moves no bias level) the trimmed fo stays within -1.60 to
+1.39 % in the low range and -1.69 to +0.73 % in the high range at tt,
fast_cold and slow_hot, and the bp peak reading within -0.084 %.

The block testbench drives each buffer from an ideal 2.5 µA that rises with
the supply and stops while pd is high, and loads it with 2 pF (commit cf9b47e).

| Figure | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| pole into 2 pF, lp / bp / hp (MHz) | 82 / 172 / 72 | 96 / 195 / 83 | 71 / 151 / 63 | 98 / 200 / 85 |
| gain (dB) | -1.53 | -1.53 | -1.61 | -1.46 |
| input capacitance, lp and bp / hp (fF) | 93 / 48 | 91 / 47 | 91 / 47 | 95 / 49 |
| noise at out, lp (µV) | 17.0 | 13.6 | 19.5 | 14.1 |
| sink headroom, in at 1.45 V, worst (mV) | 334 | 255 | 258 | 413 |
| follower headroom, in at 1.85 V, worst (mV) | 314 | 434 | 423 | 212 |
| PMOS copy headroom (mV) | 839 | 438 | 350 | 1323 |
| vdd to out at 1 MHz, worst (mV/V) | 1.17 | 1.10 | 1.15 | 1.18 |
| sink error 3 µs after the ramp (%) | 0.001 | 0.008 | 0.005 | 0.000 |
| follower drain 3 µs after pd falls (mV) | -0.07 | -0.21 | -1.00 | -0.00 |
| supply in power-down, pin at 0 V (nA) | 0.13 | 0.04 | 0.21 | 0.12 |
| lp THD, 100 mVpp at 1 MHz (dBc) | -70.4 | -70.7 | -68.8 | -72.3 |

The power is largest at fast_cold (3.6 V), 11.67 mW, and is printed at every
corner by the reported row power_corners. The saving at tt is 1.46 mW.
