# Capacitor bank: slow tail of the switched bottom plates

## 1 Finding

After the 50 mV step of the step bench (code 63, high range, step at 4 µs),
lp crept by about 1 % over the following 2 µs, from 41.8 to 42.2 mV in the
datasheet's step plot, while the step itself had long settled.

## 2 Cause

The creep is not part of the step response. In the high range the switched
half of each bank floats on its leaker (rhigh, at least 2 MΩ) with its switch
open. During the supply ramp the integrating nodes rise to about 1.65 V and
the bottom plates follow them through the switched capacitors, up to about
1.25 V, and then discharge through the leakers with a time constant of the
leaker against the switched capacitance. While they discharge, the switched
capacitors inject C·dV/dt into bp and lp, and the loop holds a small offset to
carry it. The same runs in the low range, where the switch grounds the bottom
plates, show no creep.

The settling bench (`signoff sim signoff/donquad.toml settling --corner tt`)
runs the step bench's transient twice, with and without the step, so their
difference is the step response alone, and the run without the step shows the
tail. The figures below come from that bench at tt on commit 6f9c295, with the
capacitors 1.5 times the first cut's.

| Figure | Value |
|---|---|
| step settled to 1 % | 0.10 µs |
| step settled to 0.1 % | 0.54 µs |
| lp drift of the run without a step, 4 to 40 µs | 1.57 mV |
| time constant of the bottom plate between 10 and 30 µs | 14.6 µs |

## 3 Fix

None in this cut. A smaller leaker would shorten the tail but lowers Q through
the series path of the open half, so the leaker stays at 2 MΩ or more. The
datasheet gives the step settling and the tail after power-up and after
power-down in the high range. Shorting each open half to its top plate in the
high range, which removes the tail, is left to the drawing of the banks, where
the added residual capacitance can be measured.

The tail was later removed by holding the range switches closed until bp and
lp settle (note Capacitor bank: range hold after power-up and power-down).
