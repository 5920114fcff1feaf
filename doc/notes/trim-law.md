# Trim law and known code

## 1 Law

Each range is trimmed on its own from one bandpass peak, measured at the known
code at the test temperature and supply. fo follows the gm of the pairs, which
is written in the EKV form with the inversion coefficient of the pair
proportional to IB², less a compression of the top codes:

    g(IB, c)  = IB² / (1 + √(1 + 4·c·IB²))
    s(code)   = g(IB(code), c) · exp(-k · (IB(code) / 52.5 µA)⁶)
    fo(code)  = fo(known) · s(code) / s(known)
    IB(code)  = (42 + code) · 0.5 µA

The code stored is the one whose predicted fo lies nearest the target
(4.5 MHz in the low range, 9 MHz in the high range). c is one constant for
each range. The compression k and the typical fo scale A are polynomials in
the test temperature and supply, with dT = T - 27 and dV = V - 3.3:

    k_typ   = b0 + b1·dT + b2·dV + b3·dT·dV + b4·dT²
    ln A    = d0 + d1·dT + d2·dV + d3·dT·dV + d4·dT²
    k       = k_typ · A·s_typ(known) / fo(known)

The last line scales the compression by the ratio of the typical peak to the
measured one. It assumes that the compression follows the pairs' overdrive,
which at a given tail current goes as 1/gm, while the peak measures gm/C. The
exponent of that ratio is set to 1 by this argument and is not fitted. The
cause of the compression itself was not isolated. It grows with temperature
and falls with the supply, and at -40 C it turns into a slight expansion.

The constants are fitted on typical process only, on a grid of -40, 27 and
85 C by 3.0, 3.3 and 3.6 V, over codes 0 to 51 in steps of 3. c is shared by
the nine conditions, each condition gets its own k and A by least squares in
ln fo, and the polynomials are fitted to those by least squares. Powers 2, 3,
4 and 8 of IB in the compression fitted the typical sweeps less closely than
6 (low range, with c and k free at each condition, sum of squared residuals
of ln fo over the nine conditions 6.1, 4.3, 3.2 and 4.9 against 3.0, in units
of 1e-5). One command refits the law and rewrites
donquad/trim_constants.py in about six minutes on two cores:

    signoff sim signoff/donquad.toml trim_fit --corner tt --samples 0

The fit on commit d10ef23 (section 8) gave c = 0.01165 per µA² (low range)
and 0.01122 (high range), an inversion coefficient of about 32 at code 63. The
largest residual of ln fo is 0.20 % at -40 C and 0.10 % or less elsewhere.
The compression k fitted at each condition is listed below (low range, the
high range is within 0.002).

| Supply | -40 C | 27 C | 85 C |
|---|---|---|---|
| 3.0 V | +0.006 | +0.035 | +0.065 |
| 3.3 V | -0.004 | +0.017 | +0.035 |
| 3.6 V | -0.009 | +0.009 | +0.023 |

k = 0.065 takes 6.3 % off fo at code 63 and 1.8 % at code 43, against 0.3 %
at the known code 21.

## 2 Production command

`python3 -m donquad.trim --range low --known-code 21 --peak-mhz 4.2323 --temp 27`
prints the stored code for that range (24 for this reading, which is the
typical corner's on commit d10ef23). `--supply` (3.0 to 3.6 V, default 3.3)
is optional. The command refuses a missing or garbled argument, a code outside
0 to 63, a temperature outside -40 to 85 C, a peak more than a factor of 2 from
the range's target and a target that no code reaches within 2 %, with a
message on stderr and exit status 2.

## 3 Known code

The trim cancels gm errors only at the known code. What is left at the chosen
code comes from the pedestal and DAC mismatch between the two codes, and from
the law's own error there. The law's error at the target code was taken from
hand-run sweeps of 20 mismatch seeds at tt, fast_cold and slow_hot (codes
around each corner's target and the candidate known codes, both ranges).
Seeds 1 to 10 are those of the sign-off rows and seeds 11 to 20 a second draw,
so that the known code is not chosen on the sign-off's own samples alone. The
table gives its mean and standard deviation in percent.

| Known code | fast_cold (target 11) | slow_hot (target 42) | tt (target 25) |
|---|---|---|---|
| 12 | -0.01 / 0.09 | +0.25 / 0.72 | -0.30 / 0.47 |
| 16 | +0.04 / 0.30 | +0.41 / 0.56 | -0.17 / 0.29 |
| 18 | +0.08 / 0.37 | +0.47 / 0.50 | -0.11 / 0.22 |
| 21 | +0.10 / 0.45 | +0.49 / 0.42 | -0.07 / 0.14 |
| 24 | +0.15 / 0.53 | +0.52 / 0.33 | -0.01 / 0.04 |

Code 21 balances the spread between fast_cold and slow_hot, as Donquad
architecture (section 3) expected. One code step is 2.2 % of fo at fast_cold
but 1.2 % at slow_hot, so fast_cold has only about 0.9 % left for the law
before a sample falls outside ±2 %, against about 1.4 % at slow_hot. A lower
known code moves the spread to slow_hot, where there is room for it. The worst
trimmed error over the same 20 seeds and both ranges is given below for each
known code.

| Known code | fast_cold (%) | slow_hot (%) | tt (%) | Worst (%) |
|---|---|---|---|---|
| 12 | -1.17 to +1.46 | -2.38 to +1.27 | -1.42 to +1.32 | 2.38 |
| 16 | -1.46 to +1.46 | -1.45 to +1.13 | -0.77 to +1.32 | 1.46 |
| 18 | -1.54 to +1.46 | -1.45 to +0.45 | -0.85 to +1.32 | 1.54 |
| 21 | -1.90 to +1.46 | -1.45 to +0.18 | -0.85 to +1.20 | 1.90 |
| 24 | -1.90 to +1.46 | -1.45 to +0.18 | -0.77 to +0.89 | 1.90 |

Code 16 has the smallest worst case and is the known code for both ranges.
Code 18 is a close second by the spread. The +1.46 % at fast_cold comes from
one seed that needs code 8, where every known code picks code 9. The nominal
corners choose the same codes from every known code between 12 and 32.

## 4 Attempts

The trimmed fo rows and the own mismatch rows were run with
`signoff sim signoff/donquad.toml trim --corner CORNER`, which also runs the
10 mismatch samples of the rows that name that corner. The table gives fo
errors in percent, low range and then high range.

| Attempt | Law | Known code | tt | slow_cold | slow_hot | fast_cold | Mismatch, worst of 10 |
|---|---|---|---|---|---|---|---|
| 0 | proportional to IB | 32 | -1.06, -1.05 | -1.57, -1.38 | +0.28, +0.50 | -5.61, -5.85 | -2.40 at tt |
| 1 | EKV form | 21 | +0.64, +0.65 | +0.11, +0.29 | -0.95, -0.73 | +1.00, +0.74 | -1.90 at fast_cold |
| 2 | EKV form | 16 | +0.64, +0.65 | +0.11, +0.29 | -0.95, -0.73 | +1.00, +0.74 | -1.46 at fast_cold |

Attempt 0 missed at fast_cold because a law proportional to IB takes code 8
where code 11 is nearest. The EKV law of attempt 1 took the nearest code at
every corner except slow_hot, where it takes code 42 (-0.95 %) next to code 43
(+0.28 %). The typical fit does not follow the compression of fo at the top
codes on slow process at 3.0 V and 85 C, and the law reads fo at code 43 about
0.7 % high there. Attempt 1 met every row, but one fast_cold sample reached
-1.90 % in the high range.

Attempt 2 moved the known code to 16 (section 3). The nominal codes did not
change, and the worst mismatch sample fell to -1.46 %. The mismatch figures of
both attempts are given below (10 samples each, low range and then high
range).

| Corner | Attempt | fo_low_mismatch (%) | fo_high_mismatch (%) |
|---|---|---|---|
| tt | 1 | -0.76 to +0.17 | -0.85 to +1.20 |
| tt | 2 | -0.76 to +1.32 | -0.58 to +1.20 |
| fast_cold | 1 | -1.54 to +0.60 | -1.90 to +0.97 |
| fast_cold | 2 | -1.46 to +1.17 | -1.04 to +0.97 |
| slow_hot | 1 | -0.93 to +0.15 | -0.95 to +0.05 |
| slow_hot | 2 | -0.93 to +1.13 | -0.95 to +0.36 |

Q at the trimmed settings is the same in both attempts, within 0.001.

| Corner | q_low | q_high |
|---|---|---|
| tt | 1.028 to 1.076 | 1.076 to 1.127 |
| fast_cold | 1.032 to 1.093 | 1.082 to 1.146 |
| slow_hot | 1.024 to 1.060 | 1.070 to 1.109 |

With attempt 2, thd_lp at tt is -65.4 dBc at code 25, and the drift bench
reads +13.1 % at -40 C and -10.9 % at 85 C from a trim at 27 C.

The law was also checked by hand-run sweeps of all 64 codes at conditions
that no corner holds, with the known code 16. It took the nearest code at each
of them.

| Process | Temperature (C) | Supply (V) | Code | fo error, low and high (%) |
|---|---|---|---|---|
| ff | 85 | 3.0 | 24 | +0.70, +0.49 |
| ss | -40 | 3.6 | 25 | +0.57, +0.76 |
| tt | 85 | 3.0 | 33 | +0.41, +0.43 |
| tt | -40 | 3.6 | 17 | -0.87, -0.88 |

Attempts 3 to 5, which changed the shape of the law at the top codes, are in
section 7.

## 5 Open points

Q in the high range reaches 1.146 in one fast_cold sample, against 1.15. Q
is nearly flat in the code, so the trim does not move it, and it waits for the
capacitor totals to be centred.

## 6 Known code on the extracted VDTA

The choice of known code 16 in section 4 rested on one draw of 10 samples. On
the extracted VDTA, with three draws at slow_hot and fast_cold, code 21 gave 3
values outside ±2 % of 120 and code 16 gave 7, so the known code is now 21.
The nominal codes are the same with either. The runs are in the note Trimmed
fo under mismatch at slow_hot.

## 7 Shape of the law at the top codes

The EKV law of section 4, with ln c quadratic in temperature and linear in
supply, left -0.90 % (low range) and -1.04 % (high range) at slow_hot on the
extracted VDTA, because it took code 42 where code 43 is nearest. It read fo
at code 42 about 1.15 % high there. At 85 C and 3.0 V the local c rises
steeply with the code on every process (0.012 fitted over codes 0 to 24,
0.031 over codes 21 to 45 at fast_hot_wcs), so fo compresses at the top codes
beyond the EKV form, and more on slow process. Three attempts followed, each
fitted on typical process only.

Each attempt was first judged on sweeps of codes 0 to 54 in steps of 3, in
both ranges, at the own condition of every corner and crossing and on the
3×3 typical grid, made with the trim bench's peak search from a configuration
outside the repository. The error at a chosen code was interpolated between
the swept codes (cubic in ln fo). Errors are in percent, low range and then
high range.

| Attempt | Law | slow_hot | fast_hot_wcs | slow_cold_bcs | Other corners and crossings |
|---|---|---|---|---|---|
| 1 | EKV, ln c in T², V | 42: -0.90, 42: -1.04 | 36: -0.55, 36: -0.66 | 14: -0.65, 14: -1.05 | nearest code |
| 3 | as 1, with a dT·dV term, 3×3 grid | 42: -0.90, 42: -1.04 | 36: -0.55, 36: -0.66 | 14: -0.65, 14: -1.05 | nearest code |
| 4 | one c, compression k(T, V), 3×3 grid | 42: -0.90, 43: +0.12 | 36: -0.55, 37: +0.69 | 14: -0.65, 14: -1.05 | nearest code |
| 5 | as 4, k scaled by the measured peak | 43: +0.27, 43: +0.12 | 36: -0.55, 37: +0.69 | 14: -0.65, 14: -1.05 | nearest code |

The cross term of attempt 3 raised c at 85 C and 3.0 V from 0.0164 to 0.019,
but slow_hot needs at least 0.032 (low range) to take code 43, and
fast_hot_wcs, at the same temperature and supply, at most 0.025. No c that
depends only on temperature and supply serves both, so the EKV form alone
cannot reach ±0.75 % there. Attempt 4 moved the temperature and supply
dependence into a compression of the top codes, which fits the typical sweeps
to 0.2 % with one c for each range. It cut the law's error at code 43 at
slow_hot from about 1.1 % to 0.41 %, enough for the high range only. Attempt 5
scales that compression by the ratio of the typical peak to the measured one
(section 1), which cut the error at code 43 to 0.20 % and took the nearest
code at slow_hot. Exponents 2 and 3 of that ratio were also evaluated on the
same sweeps after the exponent 1 of section 1. They took the same codes, except
that exponent 3 moved fast_hot_wcs in the low range to code 37 (+0.80 %).

Attempt 5 is the law now in use. At fast_hot_wcs in the high range it takes
code 37 (+0.69 %) where code 36 (-0.66 %) is nearest, both within ±0.75 %.
At slow_cold_bcs in the high range no code lies within ±0.75 %: code 14 gives
-1.05 % and code 15 +1.01 %, because one code step at code 14 is 2.1 % of fo.
That point is a limit of the DAC's step, not of the law, and no law can
bring it within ±0.75 %.

The trim bench with attempt 5 (`signoff sim signoff/donquad.toml trim --corner
CORNER`, 10 mismatch samples of seed 1, circuits of commit 5fe9bd5) gave the
figures below.

| Corner | Code low / high | fo error low / high (%) | fo_low_mismatch (%) | fo_high_mismatch (%) |
|---|---|---|---|---|
| tt | 24 / 24 | -0.13 / -0.36 | -0.77 to +0.86 | -0.57 to +0.99 |
| slow_cold | 25 / 25 | -0.24 / -0.49 | -0.81 to +1.07 | -0.61 to +1.03 |
| slow_hot | 43 / 43 | +0.27 / +0.12 | -1.29 to +0.53 | -1.03 to +0.43 |
| fast_cold | 10 / 10 | -0.14 / -0.51 | -1.45 to +0.90 | -1.41 to +1.22 |

## 8 After the power margin and the range hold

The smaller output followers and the range hold moved fo at the known code
by about -0.7 % at tt (4.262 to 4.232 MHz in the low range), and the
constants were fitted again by `trim_fit --corner tt` on commit d10ef23. A
first refit, on commit 6ba3b93, had a residual of 5.5 % at 27 C and 3.0 V in
the high range, because the operating point of one fit run held the banks in
the low range (note Range hold: the latch half way in the operating point of
AC runs); the fit of d10ef23 has residuals of 0.04 to 0.20 % at all nine
conditions of both ranges.

The trim bench (`signoff sim signoff/donquad.toml trim --corner CORNER`,
10 mismatch samples of seed 1) and `make crossings-trim` on commit d10ef23
gave the figures below. The last column gives the error of the neighbouring
code on the other side of the target, from the bench's below and above
figures.

| Condition | Code low / high | fo error low / high (%) | Other side, low / high (%) |
|---|---|---|---|
| tt | 24 / 25 | -0.83 / -0.03 | +0.87 / -1.72 |
| slow_cold | 26 / 26 | +0.82 / -0.03 | -0.87 / -1.70 |
| slow_hot | 43 / 44 | -0.36 / +0.05 | +0.79 / -1.09 |
| fast_cold | 10 / 11 | -0.95 / +0.15 | +1.29 / -2.07 |
| fast_hot_low | 24 / 24 | +0.67 / -0.35 | -1.04 / +1.34 |
| slow_cold_bcs | 15 / 15 | +0.63 / -0.49 | -1.42 / +1.54 |
| fast_cold_wcs | 20 / 21 | -0.54 / +0.46 | +1.31 / -1.39 |
| fast_hot_wcs | 37 / 38 | +0.14 / +0.72 | -1.20 / -0.60 |

The law takes the nearest code at every condition but fast_hot_wcs in the
high range, where it takes code 38 (+0.72 %) and code 37 (-0.60 %) is
nearest, both within ±0.75 %. Every crossing and the high range at every
corner are within ±0.75 %. Three points of the low range are not: tt
(-0.83 %), slow_cold (+0.82 %) and fast_cold (-0.95 %). At each of them the
target lies near the middle between two codes, one step of the DAC is 1.7 %
(codes 24 and 26) and 2.2 % (code 10) of fo there, and the law already takes
the nearer code, so no law can bring them within ±0.75 %. The aim stands in
the pending list with these figures. Before the followers changed, the same
law had left these three points at -0.13, -0.24 and -0.14 % (section 7): the
position of the target between two codes moves with any change of fo
against code, which the law cannot control.

Trimmed fo under mismatch on the same commit, 10 samples a seed:

| Corner | Seed | fo_low_mismatch (%) | fo_high_mismatch (%) |
|---|---|---|---|
| tt | 1 | -0.70 to +1.07 | -0.73 to +0.80 |
| slow_cold | 1 | -0.82 to +0.72 | -0.65 to +1.06 |
| slow_hot | 1 | -0.80 to +1.05 | -1.06 to +1.36 |
| slow_hot | 2 | -0.96 to +0.94 | -0.67 to +0.64 |
| slow_hot | 3 | -0.83 to +0.99 | -0.91 to +0.63 |
| fast_cold | 1 | -1.58 to +1.15 | -1.02 to +1.18 |
| fast_cold | 2 | -1.58 to +1.18 | -0.92 to +0.52 |
| fast_cold | 3 | -1.28 to +0.85 | -1.37 to +1.41 |

The worst of the 80 values at slow_hot and fast_cold is -1.58 %, against
-1.94 % before section 7, so the mismatch rows keep 0.42 % of margin where
they kept 0.06 %.
