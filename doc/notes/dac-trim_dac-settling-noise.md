# trim_dac: gate filters, unit area and power-down against the settling budget

## 1. Design

The IB master and every IB, base and buffer-bias unit are now 1u/8u, four
times the area of the first cut at the same W/L, for the pedestal between the
known code 21 and code 43. The IB master runs 40 units at 20 uA and the IA
master 20 units at 10 uA, twice the first cut, and both get a gate filter.
In power-down (pd high) the reference current is taken to vss and every mirror
gate is held at its off rail. The table lists the filters.

| Node | Resistor | Capacitor | Gate load |
|---|---|---|---|
| gp, IB and buffer-bias units | rppd 3 kOhm | cap_cmim 1 pF to vdd | about 20 pF |
| ga, IA units | rppd 5 kOhm | cap_cmim 1 pF to vdd | about 7 pF |
| gn, NMOS input mirror | rppd 1 kOhm | cap_cmim 3 pF to vss | about 2 pF |

## 2. Observation

The settling figures come from the transient of
`signoff sim signoff/donquad.toml trim_dac_block --corner slow_cold`: IB at
code 63 into a diode like the squarer's M2, IA into the MB1 and MB2 stack,
and the time to stay within 0.5 % of the final current, counted from the end
of the 1 us supply ramp and from the fall of pd. The budget is 3 us.

| Circuit | IB after ramp (us) | IB after pd (us) | IA after pd (us) |
|---|---|---|---|
| first cut, 0.5u/4u units, 10 uA master, no filter | 0.84 | no power-down | no power-down |
| 1u/8u units, 10 uA master, no filter | 2.79 | 3.23 | 1.31 |
| 1u/8u units, 10 uA master, 50 kOhm and 1 pF on gp and ga | 8.13 | 8.13 | 4.03 |
| as built | 1.92 | 2.44 | 1.42 |

## 3. Cause

The gates on gp are charged by the master current alone, so after pd falls
they slew for C·ΔV/I (20 pF, 1.24 V and 10 uA give 2.5 us) and then settle
with (R + 1/gm)·C. The fourfold unit area alone therefore breaks the budget.
A filter resistor larger than 1/gm of the master makes it worse, and its own
noise of 4kTR is flat up to the pole. A 50 kOhm resistor on gn added 7.4 uV
at lp, more than it removed.

## 4. Fix

Doubling both master currents halves the slew and 1/gm, which leaves room for
small resistors and a MIM capacitor on each gate. The DAC's own bias current
rises from 25.1 uA to 40.1 uA at tt. A 40 uA IB master was also simulated.
It lowered the DAC noise by only 0.3 uV and reached 3.0 us after pd, so it was
not kept.

## 5. Noise

The figures come from `signoff sim signoff/donquad.toml noise --corner tt`,
split by device from the bench's noise file. Every filter resistor shows up
in the split.

| Devices | First cut (uV) | As built (uV) |
|---|---|---|
| trim DAC class | 25.20 | 22.75 |
| xmp_buf1, lp buffer bias unit | 21.99 | 21.42 |
| xmn_ref, input diode | 7.11 | 4.74 |
| xmn_ib | 6.71 | 3.34 |
| xmp_ref, IB master | 6.36 | 3.00 |
| xr_gp, xr_gn, xr_ga | | 1.54, 1.20, 0.63 |
| the rest of the DAC without xmp_buf1 and xmc_buf1 | 12.2 | 7.5 |

The cascode gate nb carries no term worth a filter (xmc_ref fell below
0.6 uV), so nb has none. Most of the class is the channel noise of xmp_buf1
itself, which no gate filter in the DAC can remove. It enters the lp buffer's
sink mirror and reaches the pin unshaped, so it falls only with a filter
between the buffer's reference and its sink gate. A trial with such a filter
in sf_buffer (100 kOhm and 2.4 pF, not committed) gave 6.7 uV for the DAC
class and 4.2 uV for xmp_buf1.

## 6. Power-down

The figures come from the block testbench with pd held high from 10 us to
20 us, averaged over the last microsecond.

| Corner | DAC supply current (nA) | IB into its load (nA) | V(iref) (mV) |
|---|---|---|---|
| tt | 2.0 | 0.59 | 5.6 |
| slow_cold | 1.6 | 0.47 | 5.0 |
| slow_hot | 2.7 | 0.76 | 7.5 |
| fast_cold | 1.8 | 0.58 | 4.1 |
| fast_cold at 85 C | 6.2 | 2.2 | 5.9 |

The PMOS gates and nb sit within 3 uV of vdd, and iref and gn within 8 mV of
vss. The drains between an IB unit
and its cascode are left between two off devices. When pd rises they are
lifted about 0.12 V above vdd through the gate overlap and then leak back
towards vdd, which forward-biases their junctions far too little to matter.

## 7. Effect on the filter

The trim law was not refitted. The table gives the trim rows from
`signoff sim signoff/donquad.toml trim --corner CORNER --samples 0`.

| Corner | fo_low_error_pct | fo_high_error_pct | q_low | q_high |
|---|---|---|---|---|
| tt | 0.712 | -0.666 | 0.995 | 0.998 |
| slow_cold | -0.431 | 0.040 | 0.990 | 0.989 |
| slow_hot | -0.747 | -0.263 | 0.990 | 0.992 |
| fast_cold | 0.454 | 0.517 | 1.000 | 1.006 |

With the 10 mismatch samples of the trim bench (seed 1), the trimmed fo in
the high range spans -1.10 % to 0.29 % at slow_hot and -1.90 % to 1.06 % at
fast_cold, against -2.41 % to -0.09 % and -1.08 % to 2.16 % for the first cut
of the DAC in the same filter. The draws differ between the two netlists, so
this is a comparison of spreads, not of samples. The start-up time of the
transient bench (startup_us) grows from 1.62 us to 2.27 us at tt and from
1.61 us to 2.33 us at slow_cold (first-cut figures from the start-up note),
because the IB gates now take about 2 us after the ramp.
