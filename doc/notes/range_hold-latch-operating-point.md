# Range hold: the latch half way in the operating point of AC runs

## 1 Finding

The trim bench with mismatch seed 2 at fast_cold
(`signoff sim signoff/donquad.toml trim --corner slow_hot,fast_cold --seed 2`,
commit 6ba3b93) gave fo_high_mismatch from -51.0 % to +106.2 %, three of ten
samples outside ±2 %. In sample 20007 the peak at the known code in the high
range was 5.40 MHz, the low range's value. Seed 1, the one CI runs, showed
nothing. The trim fit of the same commit (`trim_fit --corner tt`) had a
residual of 5.5 % at 27 °C and 3.0 V in the high range, against 0.05 to
0.56 % at the other eight conditions, so its constants were wrong as well.

## 2 Cause

The operating point of the high-range run had released at 1.42 V with vdd at
3.6 V, hold at 0.83 V and the comparator's output settled at 6 mV. The tail
of the comparator was switched off by released itself, through a PMOS in
series and an NMOS to vss whose threshold is about 0.7 V. At released half
way, the tail was already shorted to vss, so the comparator gave no current,
and the two keepers of the latch were balanced: a DC solution of the
bistable latch that a transient never stays in, but that the operating point
of an AC run may find. The banks' NAND read 1.42 V as low and kept the
switches closed.

## 3 Fix

The tail is now switched by kill, the output of two inverters from
released. The first has a strong PMOS (4/0.45 µm) and a weak NMOS
(1/4 µm), which puts its trip near two thirds of vdd, so the comparator
stays on for any released below that. With bp and lp settled, the
comparator then pulls the latch over wherever released sits below the trip,
and above it the keepers drive released to vdd, so released at vdd is the
only DC state. Both inverters draw no current with released at either rail.

Every AC run of the filter (the trim bench, the trim fit and the drift
bench, through one function) now writes the operating point of released
beside each table and stops with an error when released is below 90 % of
vdd, because a bistable circuit's operating point is not otherwise known to
be the one the part powers up into.

## 4 Results

With the fix, the same seed gave fo_high_mismatch from -0.92 to +0.52 % at
fast_cold, and the known-code peak in the high range 10.73 to 11.42 MHz. The
trim constants were fitted again (section 7 of the trim note gives the
figures).
