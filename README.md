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
curves. The table below is taken from the CI run of commit e749b6f
(2026-12-25, `.ci/run` on a fresh clone with an empty HOME, `signoff run
signoff/donquad.toml`, verdict SIGNOFF PASS), the same run as the datasheet.
Every filter bench simulates the VDTA as extracted from its layout, with the
trim DAC, the capacitor banks, the range hold and the buffers as schematics.
The sign-off table labels these figures "on the schematic" because the
configuration is of kind models, which the extracted VDTA inside it does not
change. Model figures come from the model bench of the same run. Mismatch
rows give the range over 10 samples of seed 1.

| Row | Limit | tt | slow_cold | slow_hot | fast_cold | From | Status |
|---|---|---|---|---|---|---|---|
| gm_linearity (%) | ≤ 10 | 5.65 | 5.76 | 4.40 | 6.52 | extracted VDTA | met |
| fo_trimmed_low (%) | ±2 | -0.832 | 0.817 | -0.357 | -0.950 | extracted VDTA | met |
| fo_trimmed_high (%) | ±2 | -0.0300 | -0.0305 | 0.0480 | 0.147 | extracted VDTA | met |
| q_low | 0.85 to 1.15 | 1.00 | 0.991 | 0.992 | 1.01 | extracted VDTA | met |
| q_high | 0.85 to 1.15 | 1.00 | 0.984 | 0.991 | 1.02 | extracted VDTA | met |
| range_ratio | 1.88 to 2.12 | 1.98 | 1.98 | 1.98 | 1.98 | extracted VDTA | met |
| thd_lp (dBc) | ≤ -36 | -68.0 | -68.7 | -74.7 | -65.6 | extracted VDTA | met |
| power (mW) | ≤ 12 | 10.27 |  |  |  | extracted VDTA | met |
| model_fo (%) | ≤ 3 | 0.586 | 0.627 | 1.24 | 0.642 | model against extracted VDTA | met |
| span_low_bottom (MHz) | ≤ 2.7 | 2.63 |  |  |  | extracted VDTA | met |
| span_low_top (MHz) | ≥ 7.2 | 7.36 |  |  |  | extracted VDTA | met |
| span_high_bottom (MHz) | ≤ 5.4 | 5.20 |  |  |  | extracted VDTA | met |
| span_high_top (MHz) | ≥ 14.4 | 14.6 |  |  |  | extracted VDTA | met |
| function_tt (dB) | ≥ -4 | -1.53 |  |  |  | extracted VDTA | met |
| function_corners (dB) | ≥ -4 | -1.53 | -1.53 | -1.59 | -1.47 | extracted VDTA | met |
| passband (dB) | ≥ -4 | -1.51 | -1.52 | -1.60 | -1.44 | extracted VDTA | met |
| stability (%) | ≤ 30 | 16.5 | 14.9 | 14.5 | 17.6 | extracted VDTA | met |
| q_low_mismatch | 0.85 to 1.15 | 0.979 to 1.02 |  |  |  | extracted VDTA | met |
| q_high_mismatch | 0.85 to 1.15 | 0.977 to 1.03 |  |  |  | extracted VDTA | met |
| fo_untrimmed_low (MHz) | reported | 5.07 | 4.99 | 3.89 | 6.70 | extracted VDTA | reported |
| fo_untrimmed_high (MHz) | reported | 10.1 | 9.90 | 7.72 | 13.3 | extracted VDTA | reported |
| drift_cold (%) | reported | 13.6 | 13.9 | 13.9 | 13.5 | extracted VDTA | reported |
| drift_hot (%) | reported | -11.2 | -11.4 | -11.4 | -11.1 | extracted VDTA | reported |
| dynamic_range (dB) | ≥ 55 | 51.2 | 52.6 | 50.4 | 52.1 | model | stretch, unmet |
| q_all_codes (%) | ≤ 10 | 1.69 | 2.48 | 2.53 | 4.06 | extracted VDTA | stretch, met |
| fo_low_mismatch (%), own row | ±2 | -0.701 to 1.06 |  | -0.805 to 1.05 | -1.57 to 1.16 | extracted VDTA | met |
| fo_high_mismatch (%), own row | ±2 | -0.753 to 0.797 |  | -1.08 to 1.36 | -1.02 to 1.15 | extracted VDTA | met |
| leaker_fast_hot (MOhm), own row | ≥ 2 |  |  |  | 2.10 | schematic (capacitor bank) | met |
| q_low_mismatch_ends, own row | 0.85 to 1.15 |  |  | 0.981 to 1.01 | 0.975 to 1.04 | extracted VDTA | met |
| q_high_mismatch_ends, own row | 0.85 to 1.15 |  |  | 0.978 to 1.01 | 0.975 to 1.06 | extracted VDTA | met |
| thd_settled (mV), own row | ±1 | 2.1e-05 | 1.5e-05 | 2.2e-05 | 6e-06 | extracted VDTA | met |
| power_settled (%), own row | ±0.5 | -0.00083 |  |  |  | extracted VDTA | met |
| bp_peak_reading (%), own row | ±0.1 | -0.0603 | -0.0478 | -0.0494 | -0.0731 | extracted VDTA | met |
| power_corners (mW), own row | reported | 10.27 | 9.18 | 9.01 | 11.67 | extracted VDTA | reported |
| psrr_1mhz (dB), own row | ≥ 40 | 54.9 | 53.4 | 52.0 | 55.9 | extracted VDTA | met |
| large_signal_input (mVpp), own row | reported | 1280 | 1294 | 1300 | 928 | extracted VDTA | reported |
| power_down_current (µA), own row | ≤ 1 | 0.122 |  |  |  | extracted VDTA | met |
| power_down_current_corners (µA), own row | reported | 0.122 | 0.0896 | 0.146 | 0.0947 | extracted VDTA | reported |
| power_down_current_fast_hot (µA), own row | reported |  |  |  | 0.168 | extracted VDTA | reported |
| power_down_iref (V), own row | ≤ 1 | 0.0056 | 0.005 | 0.0075 | 0.0041 | extracted VDTA | met |
| wake_up (µs), own row | ≤ 5 | 3.79 | 3.94 | 3.89 | 4.04 | extracted VDTA | met |
| range_change_departure (mV), own row | ≤ 60 | 15.2 | 9.14 | 10.9 | 11.8 | extracted VDTA | met |
| range_change_recovery (µs), own row | ≤ 2 | 0.180 | 0.170 | 0.200 | 0.130 | extracted VDTA | met |

All 19 binding rows of the specification and every row of the project's own
are met at every corner. The stretch row dynamic_range reads 50.4 to 52.6 dB
in the model against 55 dB after three attempts (the note Noise: dynamic
range short of the stretch row, in doc/notes) and is printed unmet. The power
at code 63 and tt is 10.27 mW, under the 10.4 mW that "Donquad architecture",
section 7.3, sets to leave room for the tracking loop, and the dynamic range
on the transistors at tt is 51.62 dB (model bench). The power is largest at
fast_cold, 11.67 mW at 3.6 V.

The planted faults were caught in the same run: with bits 4 and 5 of the trim
DAC exchanged fo_trimmed_low reads down to -23.1 % (outside ±2 % at three
corners of four), with the range inverter left out range_ratio reads 0.50,
with the buffer sink's power-down switch on the wrong rail
power_down_current reads 101 µA, and with the range hold bypassed
range_change_departure reads 810 to 908 mV. With one tail unit of the transconductor left
unconnected in the layout script, LVS of the VDTA fails.

The drawn VDTA has its own configuration, signoff/vdta.toml, which gave
SIGNOFF PASS in the same run. It is DRC clean in the PDK's KLayout deck and
matches its schematic in LVS, with an area of 150,674 µm². Its own rows,
measured on the extracted netlist at tt, slow_cold and fast_cold, are listed
below.

| Row | Limit | tt | slow_cold | fast_cold | Status |
|---|---|---|---|---|---|
| gm_linearity_vdta (%) | ≤ 10 | 5.65 | 5.76 | 6.52 | met |
| tie_distance (LU.b), violations | 0 | 0 | 0 | 0 | met |
| wide_line_spacing, violations | 0 | 0 | 0 | 0 | met |

The whole CI run took 20 min 57 s of wall time and 118 CPU minutes on 8
cores, of which the four faults of the filter took 214 s. The model bench,
the longest job, took the times below on one core in that run (file times of
its run folder).

| Corner | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| model bench (s) | 260 | 919 | 255 | 572 |

The open items, with their reasons, are listed in signoff/pending, which
`make check` prints at its end. It holds two rows. One runs outside CI: the
residual capacitance of the switched-off bank half at the crossings, 64.9 fF
against the crossing configuration's 60 fF (the note Crossing runs, section
6). The other is the aim of ±0.75 % for the nominal trimmed fo, which three
corners of the low range miss by up to 0.2 % because one DAC step there is
1.7 to 2.2 % of fo (the note Trim law and known code, section 8).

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
| range | input | 0 low range (8.3 pF a bank), 1 high range (3.9 pF); the filter stays in the low range after the supply ramp and after pd falls until bp and lp settle |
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
