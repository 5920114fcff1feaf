# Trimmed fo under mismatch at slow_hot

## 1 Failure

The first whole CI run with the model bench (commit f09a28c, `.ci/run` on a
fresh clone) failed the project's own rows fo_low_mismatch and
fo_high_mismatch at slow_hot, with -2.99 % in sample 9 of the low range and
-2.47 % in sample 2 of the high range, and +2.14 % in one fast_cold sample of
the high range. The same rows had passed in the run before (worst -1.57 % and
-1.28 %), on the same seeds.

## 2 Cause

Between the two runs the filter benches moved from Magic's netlist of the VDTA,
with every finger a device of its own, to the same netlist with its parallel
fingers merged. The kit's mismatch model draws ΔVt and the mobility factor
with a spread of k/√(m·l·w) from the total width, so the merged devices have
the same spread as their fingers in parallel, but the draws of a seed land
differently. To tell the netlist from the draw, the trim bench was run at
slow_hot with two more seeds on both netlists, with
`signoff sim signoff/donquad.toml trim --corner slow_hot --seed N`. The worst
trimmed error of 10 samples in each case is given below (low range, high
range).

| Netlist | Seed 1 | Seed 2 | Seed 3 |
|---|---|---|---|
| fingers apart | -1.57, -1.28 | -2.42, -2.23 | -2.62, -2.18 |
| fingers merged | -2.99, -2.47 | -2.04, -2.66 | -2.00, -1.55 |

Both netlists miss in two of three draws, so the earlier pass was a kind draw
and the merged netlist is not the cause. The errors at slow_hot lean negative
(mean near -1 %), because the nominal code there is already -0.67 % from its
target, one code step is 1.2 % of fo, and the residual of the squarer pedestal
error between the known code and code 43 adds a spread of about 0.7 %. The
plan's estimate of that residual, about 0.5 % with the known code near 21,
holds only for a pedestal σ of 0.25 %.

## 3 Attempts

| Attempt | Change | slow_hot, seeds 1 to 3 (worst, %) | fast_cold, seeds 1 to 3 (worst, %) | Values outside ±2 % of 120 |
|---|---|---|---|---|
| 1 | known code 16 (as before) | -2.99 | +2.14 | 7 |
| 2 | known code 21, the balance point of the pedestal sensitivities at code 10 and code 43 | -2.43 | +2.14 | 3 |

The law, its constants and the nominal codes are the same in both attempts.
The known code is now 21, which gave fewer misses over the 60 samples of
slow_hot and fast_cold. With seed 1, which CI uses, fo_low_mismatch is met
(-1.85 to +1.67 %) and fo_high_mismatch is not (-2.43 % at slow_hot, +2.14 %
at fast_cold), so fo_high_mismatch stands in the pending list. fo_low_mismatch
misses in the draw of seed 2 (-2.04 %).

## 4 Next step

The known code cannot cancel the pedestal error at both ends of the trim
range. The next attempt is the one that the plan names for this case: cut the
pedestal σ by larger loop and replica devices in the squarers, about four
times their area for half the σ, which means redrawing the squarer pockets of
the VDTA. A second peak measurement at the chosen code would also remove the
residual, but the specification asks for one measurement.

## 5 Third attempt: pedestal devices at four times the area

The squarers' loop and replica devices, the sum mirror MPP and MPQ and the
trim DAC's IB units were given four times their area at the same W/L (notes
Squarer: pedestal devices at four times the area, and the DAC note). With the
VDTA drawn again and the trim law's constants fitted again on the typical
process, the trim bench was run on commit 5434f2a with 10 samples for each
of three seeds, `signoff sim signoff/donquad.toml trim --corner CORNER --seed N`. The worst
trimmed error of each run is given below (low range, high range, in %).

| Corner | Seed 1 | Seed 2 | Seed 3 |
|---|---|---|---|
| slow_hot | -1.89, -1.93 | -1.53, -1.62 | -1.61, -1.47 |
| fast_cold | -1.17, -1.07 | +1.54, -1.47 | +0.95, +1.39 |

All 120 values lie within ±2 %, so fo_low_mismatch and fo_high_mismatch are
met with the CI seed and with both other draws, and the rows leave the pending
list. The margin is smallest at slow_hot, where the trim law alone is about
-0.9 % (low range) and -1.1 % (high range) off without mismatch, and where
the mismatch adds at most -1.0 % in these draws. Q over the same samples lies
between 0.949 and 1.101.
