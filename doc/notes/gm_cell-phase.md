# gm_cell: excess phase against output resistance

## 1. Observation

The first sizing used hv PMOS loads and copies at W/L = 3.5u/0.7u and NMOS sink mirrors at 3u/2u. The gm_cell testbench (benches/blocks/gm_cell.spice, tt) gave 2.34 degrees of excess phase at 15 MHz and 45 degrees of lag at 311 MHz, against an aim of 1.7 degrees. The output resistance was 579 kOhm.

## 2. Cause

The outp current passes the PMOS load node once and, on its sink half, also the NMOS mirror node. A probe of the load node showed 1.37 degrees at 15 MHz (a pole near 630 MHz, three PMOS gates on one node) and the NMOS mirror added 1.53 degrees (a pole near 560 MHz). Both poles scale with Vov/L^2, while ro scales with L, so the two targets pull the lengths in opposite directions.

## 3. Fix

A grid over PMOS L 0.45u to 0.7u and NMOS L 1.5u to 3u was run with the gm_cell testbench at tt and slow_hot. The chosen sizes are PMOS 4u/0.55u and NMOS 2u/1.5u (Vov near 0.9 V). The result at tt is 1.68 degrees, 428 MHz for 45 degrees of lag and 413 kOhm. No point of the grid reached 350 kOhm at slow_hot together with 1.7 degrees at tt, so slow_hot stays at 318 kOhm. A cascoded sink would be needed to lift it.
