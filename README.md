# Donquad

Donquad is a tunable continuous-time biquad for the baseband of a radio
receiver, delivered as hard analog IP on IHP SG13G2. It takes one input and
gives simultaneous lowpass, bandpass and highpass outputs at Q = 1. Two
voltage differencing transconductance amplifiers (VDTA) and two grounded
capacitors form the multifunction filter of Tangsrirat, "Linearly Tunable CMOS
Voltage Differencing Transconductance Amplifier (VDTA)", section 6. Every
transconductor takes its tail current from a MOS translinear squarer, so the
tail is IB²/IA and gm = Km·IB is linear in the trim current. A 6-bit code sets
IB, and a range pin halves both integrating capacitors to double fo.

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
   lp, bp, hp --> source followers --> output pins, 2 pF each
```

## 1 Results

The datasheet, "Donquad tunable biquad, IHP SG13G2" in doc/, describes the
design, its pins and operating conditions, power-down, range change, supply
rejection, large signals, the trim procedure and the model, with its main
curves. The table below is taken from the CI run of commit d738043
(2026-12-25, `.ci/run` on a fresh clone with an empty HOME, `signoff run
signoff/donquad.toml`, verdict SIGNOFF PASS), the same run as the datasheet.
Every filter bench simulates the whole filter as drawn: the VDTAs, the trim
DAC, the capacitor banks, the range hold and the output buffers as extracted
from their layouts, with their parallel fingers merged, and the top level's
own wiring as Magic extracts it from the top cell ("extracted filter"). The
sign-off table labels these figures "on the schematic" because the
configuration is of kind models, which the extracted netlists inside it do
not change. Model figures come from the model bench of the same run.
Mismatch rows give the range over 10 samples of seed 1.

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
about when the range hold releases there (datasheet section 6), before the
filter has settled, so those two figures read low against a settled filter.

All 19 binding rows of the specification and every row of the project's own
are met at every corner on the extracted filter after the 1 µs supply ramp.
The row range_change_departure fails after a 20 µs or 100 µs ramp
(datasheet section 6). The stretch row dynamic_range reads 50.5 to 52.6 dB
in the model against 55 dB after three attempts (the note Noise: dynamic
range short of the stretch row, in doc/notes) and is printed unmet. The power at code 63 and tt is 10.27 mW,
under the 10.4 mW that "Donquad architecture", section 7.3, sets to leave
room for the tracking loop, and 11.67 mW at fast_cold and 3.6 V. Against the
run of commit e749b6f, with only the VDTA extracted, the supply rejection at
1 MHz fell from 52.0 to 55.9 dB to 48.1 to 49.9 dB, the wake-up rose from
3.79 to 4.04 µs to 3.99 to 4.34 µs, and fo at a fixed code is within 0.7 %
of its old value after the banks' units were resized for the drawn
parasitics (the note Layout: the drawn top level).

The planted faults were caught in the same run: with bits 4 and 5 of the trim
DAC exchanged fo_trimmed_low reads -2.59 to -22.99 %, with the range gate left
out of the banks range_ratio reads 0.50, with the buffer sink's power-down
switch on the wrong rail power_down_current reads 101 µA, and with the range
hold bypassed range_change_departure reads 777 to 910 mV. Each patches a
layout script and its schematic together and draws and extracts the block
and the top level again. With one C2 unit of the banks left unconnected in
the layout script LVS of the banks fails, and with one tail unit of the
transconductor left unconnected LVS of the VDTA fails.

Every drawn block and the top level has its own configuration of kind analog,
and each gave SIGNOFF PASS in the same run, DRC clean in the PDK's KLayout
deck and matched in LVS, with the rows below on its extracted netlist. Each
also holds the tie distance (LU.b) and the wide-line spacing of the project's
rule script at zero violations.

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

The macro measures 882 µm by 933 µm (822,949 µm²) and is handed over as GDS
and LEF from `make macro`, with the netlists, the model, the datasheet and
the xschem symbol xschem/donquad.sym.

The whole CI run took 23 min 57 s of wall time on 8 cores: the blocks' and
the top level's configurations ran side by side before the filter's, whose
spec rows took 864 s and whose four faults took 301 s.

The open items, with their reasons, are listed in signoff/pending, which
`make check` prints at its end. It holds one row: the aim of ±0.75 % for the
nominal trimmed fo, which fast_cold misses in the low range (-0.90 %) and
slow_cold in the high range (+0.80 %), because one DAC step there is 1.7 to
2.2 % of fo and the law already takes the nearest code (the note Layout: the
drawn top level, section 4).

## 2 Pins

The top level (cells/donquad.spice) has the pins below.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V, ground |
| iref | input | 10 µA reference current into the IP |
| vcm | input | 1.65 V common mode, gate loads only |
| in | input | signal, DC level at vcm, driven through 1 kΩ |
| lp, bp, hp | output | buffered outputs, each loaded with 2 pF, DC level near 0.8 V at tt |
| code0 to code5 | input | trim code, IB = (42 + code)·0.5 µA, static CMOS levels |
| range | input | 0 low range (8.3 pF a bank), 1 high range (3.9 pF); the filter stays in the low range after the supply ramp and after pd falls until bp and lp settle (after a slow supply ramp the hold can end early, datasheet section 6) |
| pd | input | 1 power-down, 0 operation, static CMOS level |


## 3 Trim procedure

Each range is trimmed on its own at the test condition. The code pins are set
to the known code 21 and the range pin to the range, the bandpass peak
frequency is measured at bp, and the command below gives the code that is
stored for that range and applied together with the range pin. One code cannot
serve both ranges, because the range ratio and the trim error add.

    python3 -m donquad.trim --range low --known-code 21 --peak-mhz 4.2323 --temp 27
    24

The command takes the range, the known code, the measured peak in MHz, the test
temperature (-40 to 85 C) and, optionally, the supply (3.0 to 3.6 V, default
3.3 V). It refuses a missing, garbled or out-of-range value with a message and
a non-zero exit. The law scales the shape of fo against code through the one
measured peak. That shape is the pairs' gm in the EKV form, whose inversion
coefficient falls as IB² toward the low codes, less a compression of the top
codes:

    fo(code) = fo(21) · s(code) / s(21)
    s(code)  = g(IB) · exp(-k · (IB / 52.5 µA)⁶),   g(IB) = IB² / (1 + √(1 + 4·c·IB²))

with IB = (42 + code)·0.5 µA and c one constant for each range. The
compression k is a polynomial in the test temperature and the supply, and it
is scaled by the ratio of the typical peak at that condition to the measured
one, on the assumption that it follows the pairs' overdrive, which at a
given tail current goes as 1/gm (the cause of the compression was not
isolated). Its
constants (donquad/trim_constants.py) are fitted on the typical process only,
by `signoff sim signoff/donquad.toml trim_fit
--corner tt`, so the slow and fast corners, the crossings and the mismatch
samples judge the law. The known code 21 lies where the squarers' pedestal
error weighs about as much against the lowest trimmed codes (fast_cold) as
against the highest (slow_hot), and it gave fewer misses than code 16 over 60
mismatch samples at those corners (the notes Trim law and known code, and
Trimmed fo under mismatch at slow_hot, in doc/notes).

## 4 Use

The project needs ngspice, Magic, xschem (for the test of the symbol), the
IHP SG13G2 PDK under $PDK_ROOT and the `signoff` command, which is the
project's sign-off and a required tool. Only a
last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list, which `make check` prints whole at its
end. Python 3.11 with NumPy, pytest and the KLayout module runs the
measurement code, the model, the trim command and the rule script, and
Matplotlib draws the datasheet's plots.

| Command | What it does |
|---|---|
| `make sim` | every block and the top level drawn and extracted, then the filter at tt, code 32, both ranges: fo, Q and the passband gains of lp, bp and hp |
| `make layout` | every block drawn by its script in layout/, then the top level by layout/donquad.tcl, written to build/gds, with the LEF in build/lef and the top level's own wiring extracted |
| `make macro` | the hard macro: build/gds/donquad.gds and build/lef/donquad.lef |
| `make extract` | every block extracted by `signoff extract` with its parallel fingers merged into build/merged, the netlist build/merged/donquad.spice of the blocks and the top level's wiring that every filter bench simulates, and the whole top level extracted flat for signoff/macro.toml |
| `make layout-plot` | the pictures doc/vdta_layout.png and doc/donquad_layout.png of the drawn VDTA and top level |
| `make check` | the Python tests, the layout and its extraction, then `signoff run` on each configuration in signoff/, then the pending list |
| `make crossings-trim` | the trim bench at the four crossings, outside CI |
| `make plots` | the datasheet's plots in doc/plots, from the folders of the last `make check` and `make crossings-trim` |
| `signoff sim signoff/donquad.toml noise --corner tt` | the lowpass noise at the 4.5 MHz code, split by device class |
| `signoff sim signoff/donquad.toml settling --corner tt` | the step settling and the drift of lp between 4 and 40 µs after the supply ramp in the high range, outside CI (about 5 minutes) |
| `signoff sim signoff/donquad.toml range_change --corner tt` | a fall and a rise of range right after the hold releases, after the ramp and after pd falls, against runs in one range (a CI row) |
| `signoff sim signoff/donquad.toml mismatch_split --corner tt` | σ of the untrimmed fo at code 21 split by device class, outside CI (about 6 minutes) |
| `signoff sim signoff/donquad.toml trim_fit --corner tt` | the trim law's constants refitted on typical process, outside CI (about 7 to 11 minutes) |
| `python3 -m donquad.trim` | the trim code of one range from one measured peak |
| `python3 layout/rules.py GDS` | the tie distance (LU.b) and the wide-line spacing of a GDS |

`.ci/run` installs what CI needs and calls `make check`. The crossings of the
corners are run by hand from signoff/crossings/crossings.toml, outside CI
(the note Crossing runs, in doc/notes).

## 5 Layout of the repository

| Folder | Content |
|---|---|
| cells | one hand-written SPICE subcircuit a block |
| layout | one Magic Tcl script for each drawn block and one for the top level, with their shared drawing procedures, and the layout tools: the resistor layers, the finger merge, the top level's wiring and netlist, the rule script and the picture |
| benches | ngspice decks of the sign-off benches and their fixtures; blocks/ holds each block's own testbench |
| donquad | Python measurement code, the model, the trim procedure, the plot script and the command benches |
| signoff | the sign-off configurations (the filter, each drawn block and the top level), the locked limits, the crossing configuration and the pending list |
| xschem | the symbol of the top level, for a chip team's own schematic |
| tests | pytest tests, test inputs in tests/cases and planted faults in tests/faults |
| doc | the datasheet and its plots, the design review table, the layout picture and notes on design failures |
