# sf_buffer: output level of 0.5 V is not compatible with gm + gmb of 2.5 mS

## 1. Observation

A width sweep of the follower at 200 uA, in at 1.65 V, tt (deck `sf.sp` in the run
folder) gave these points.

| W (L = 0.45u) | vout (V) | gm + gmb (mS) | Cin (fF) |
|---|---|---|---|
| 20u  | 0.72 | 1.84 | 12 |
| 50u  | 0.78 | 2.60 | 27 |
| 100u | 0.82 | 3.24 | 53 |

## 2. Cause

The hv NMOS threshold is about 0.72 V at Vsb = 0.5 V. A 0.5 V output needs
Vgs = 1.15 V, that is Vgt near 0.43 V, where gm/Id is about 4 /V and gm stays
below 1 mS at 200 uA. The pole target needs gm/Id near 12 /V (moderate inversion),
which puts Vgs near 0.85 V.

## 3. Resolution

The pole target was kept. The output sits at 0.80 V at tt and 0.72 V at slow_cold,
which gives the sink more headroom than planned (412 mV at slow_cold with in at
1.45 V). A stage after the buffer that relies on a 0.5 V level must be rechecked.
