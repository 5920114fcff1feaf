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
                code[5:0], iref
                      |
                +-----------+   IB and IA to each stage, ibuf1..3 to the buffers
                | trim DAC  |------------------------------------------------+
                +-----------+                                                |
                                                                             |
   in --> p  +---------+  z ---+--- hp -------> p  +---------+  z ---+--- bp
   lp --> n  |  VDTA1  |  x- --+        vcm --> n  |  VDTA2  |  x- --+--> hp
             +---------+  x+ --> dummy             +---------+  x+ ------> lp

   bp and lp each carry a capacitor bank of 5.7 pF, halved by range,
   and lp 0.57 pF more to centre Q
   lp, bp, hp --> source followers --> output pins, 2 pF each
```

## 1 Results

The table below is taken from `signoff run signoff/donquad.toml` at commit
0cd2c81 (2026-12-24, verdict SIGNOFF OPEN). Every figure comes from the
schematic on transistors, with estimated wire loads. No layout is drawn yet,
so none comes from an extracted netlist, and the model rows are not measured.
Junction areas come from the PDK's own calculation (as = ad = 2.38 µm² on a
7 µm pair device, read back from an operating point at tt).

| Row | Limit | tt | slow_cold | slow_hot | fast_cold | Status |
|---|---|---|---|---|---|---|
| gm_linearity (%) | ≤ 10 | 5.80 | 6.13 | 4.87 | 6.30 | met |
| fo_trimmed_low (%) | ±2 | -1.06 | -1.57 | 0.28 | -5.61 | pending |
| fo_trimmed_high (%) | ±2 | -1.05 | -1.38 | 0.50 | -5.85 | pending |
| q_low | 0.85 to 1.15 | 1.034 | 1.030 | 1.030 | 1.038 | met |
| q_high | 0.85 to 1.15 | 1.082 | 1.073 | 1.076 | 1.088 | met |
| range_ratio | 1.88 to 2.12 | 2.000 | 2.004 | 2.005 | 1.994 | met |
| thd_lp (dBc) | ≤ -36 | -65.3 | -65.4 | -67.3 | -62.5 | met |
| power (mW) | ≤ 12 | 9.46 | | | | met |
| span_low_bottom (MHz) | ≤ 2.7 | 2.629 | | | | met |
| span_low_top (MHz) | ≥ 7.2 | 7.370 | | | | met |
| span_high_bottom (MHz) | ≤ 5.4 | 5.261 | | | | met |
| span_high_top (MHz) | ≥ 14.4 | 14.74 | | | | met |
| function_tt (dB) | ≥ -4 | -1.56 | | | | met |
| passband (dB) | ≥ -4 | -1.52 | -1.55 | -1.63 | -1.43 | met |
| stability, overshoot (%) | ≤ 30 | 17.8 | 18.2 | 17.5 | 18.0 | met |
| q_low_mismatch, 10 samples | 0.85 to 1.15 | 1.028 to 1.076 | | | | met |
| q_high_mismatch, 10 samples | 0.85 to 1.15 | 1.075 to 1.127 | | | | met |
| fo_low_mismatch (%), own row | ±2 | -2.38 to -0.54 | | | | pending |
| fo_high_mismatch (%), own row | ±2 | -2.40 to -0.50 | | | | pending |
| fo_untrimmed_low (MHz), reported | | 5.06 | 4.96 | 3.90 | 6.67 | |
| fo_untrimmed_high (MHz), reported | | 10.13 | 9.93 | 7.81 | 13.29 | |
| drift_cold (%), reported | | 13.1 | 13.3 | 13.3 | 13.1 | |
| drift_hot (%), reported | | -10.9 | -11.1 | -11.1 | -10.9 | |
| model_fo, dynamic_range, q_all_codes | | | | | | model not built |

The trimmed fo rows miss at fast_cold because the trim still uses a law
proportional to IB, while fo rises as about IB^1.2 at the low codes that this
corner needs. The open items, with their reasons, are listed in
signoff/pending, which `signoff run` prints.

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
| range | input | 0 low range (6 pF), 1 high range (3 pF) |


## 3 Trim procedure

Each range is trimmed on its own at the test condition. The code pins are set
to the known code 16 and the range pin to the range, the bandpass peak
frequency is measured at bp, and the command below gives the code that is
stored for that range and applied together with the range pin. One code cannot
serve both ranges, because the range ratio and the trim error add.

    python3 -m donquad.trim --range low --known-code 16 --peak-mhz 3.852 --temp 27
    25

The command takes the range, the known code, the measured peak in MHz, the test
temperature (-40 to 85 C) and, optionally, the supply (3.0 to 3.6 V, default
3.3 V). It refuses a missing, garbled or out-of-range value with a message and
a non-zero exit. The law scales the shape of fo against code through the one
measured peak. That shape follows the pairs' inversion coefficient, which falls
as IB² toward the low codes:

    fo(code) = fo(16) · g(IB(code)) / g(IB(16)),   g(IB) = IB² / (1 + √(1 + 4·c·IB²))

with IB = (42 + code)·0.5 µA and ln c quadratic in the test temperature and
linear in the supply. Its constants (donquad/trim_constants.py) are fitted on
the typical process only, by `signoff sim signoff/donquad.toml trim_fit
--corner tt`, so the slow and fast corners, the crossings and the mismatch
samples judge the law. The known code 16 gave the smallest worst case over the
corners and 20 mismatch samples (doc/notes/trim-law.md).

## 4 Use

The project needs ngspice, Magic, the IHP SG13G2 PDK under $PDK_ROOT and the
`signoff` command, which is the project's sign-off and a required tool. Only a
last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list, which `make check` prints whole at its
end. Python 3.11 with NumPy, pytest and the KLayout module runs the
measurement code, the trim command and the rule script.

| Command | What it does |
|---|---|
| `make sim` | the filter at tt, code 32, both ranges: fo, Q and the passband gains of lp, bp and hp |
| `make layout` | the VDTA drawn by layout/vdta.tcl in Magic, written to build/gds |
| `make layout-plot` | the picture doc/vdta_layout.png of the drawn VDTA |
| `make check` | the Python tests, the layout, then `signoff run` on each configuration in signoff/, then the pending list |
| `python3 -m donquad.trim` | the trim code of one range from one measured peak |
| `python3 -m donquad.rules GDS` | the tie distance (LU.b) and the wide-line spacing of a GDS |

`.ci/run` installs what CI needs and calls `make check`. The crossings of the
corners are run by hand from signoff/crossings/crossings.toml, outside CI
(doc/notes/crossings.md).

## 5 Layout of the repository

| Folder | Content |
|---|---|
| cells | one hand-written SPICE subcircuit a block |
| layout | the Magic Tcl script of the VDTA and the script of its picture |
| benches | ngspice decks of the sign-off benches and their fixtures; blocks/ holds each block's own testbench |
| donquad | Python measurement code, the trim procedure, the rule script and the command benches |
| signoff | the sign-off configurations, the locked limits, the crossing configuration and the pending list |
| tests | pytest tests, test inputs in tests/cases and planted faults in tests/faults |
| doc | the design review table, the layout picture and notes on design failures |
