# Capacitor bank: range hold after power-up and power-down

## 1 Finding

In the transient bench (code 32, 100 mVpp at 1 MHz, high range from the
supply ramp, range falling at 10 µs), lp fell from the bottom of its swing
(0.72 V at tt) to 0.18 V at tt, 0.11 V at slow_hot and 0.02 V at slow_cold
when the range fell, 9 µs after the ramp, and recovered in about 0.5 µs. The
settling bench showed the same cause as a creep of lp of 1.57 mV between 4
and 40 µs after the ramp in the high range.

## 2 Cause

In the high range the switched half of each bank floats on its leaker. During
the supply ramp, and again after pd falls, bp and lp rise to about 1.65 V and
carry the open bottom plates up with them, to about 1.25 V. The leakers take
the plates back to vss with a time constant of 14.6 µs, so a range fall
within tens of µs connects a charged plate to vss and dumps about half of its
voltage onto bp and lp.

## 3 Fix

Every range switch is now held closed, whatever the range pin says, until bp
and lp have reached their DC level. The bottom plates then stay at vss while
the nodes rise, and once the hold has released only the signal itself sits
on an open plate. The hold ends on the nodes and not on a time, because how
long the bias takes to arrive depends on the corner and on how the DAC is
driven.

The new block range_hold contains two PMOS comparators and a latch. Each of
bp and lp is compared against vcm, with the vcm side six times as wide, so a
comparator turns over when its node comes near vcm. The window was planned as
nUT ln 6 (about 60 mV at 27 °C), but the pairs run in moderate inversion and
it is wider, more than 100 mV at tt and fast_cold (note Range hold: the drawn
cell, section 3.3); section 7 gives why there are two comparators. The window is several times the offsets of bp and lp
(3.5 mV and 0.7 mV at slow_cold with the input at vcm), so an offset never
keeps a part in the low range. The comparator currents are integrated on
0.38 pF, so the nodes must stay inside the window for a while before the
latch turns over (planned as about 1 µs; 0.22 to 1.05 µs on the drawn block
after a clean arrival, same note, section 4). The first version integrated on 75 fF and released at
tt during the overshoot of bp at the end of its rise, which left 105 mV on an
open plate. The comparator output sets a latch, which pd resets and which
starts in the hold state as the supply rises. Once released, the comparators'
tails are opened and tied to vss, so the signal on bp and lp no longer reaches
vcm through its gates. Each bank's range inverter became a NAND of range and
released, so the switch is closed while range is low or the hold is active.

## 4 Results

The range-change bench runs the filter at code 32 with 100 mVpp at 1 MHz on
in, three times from the supply ramp with pd high from 9.5 to 10 µs: once in
the high range throughout, once in the low range throughout, and once with
the range falling 0.1 µs after each release of the hold and rising 2.2 µs
later. Each change is judged against the run in its new range. The plate
residual is the mean of the open bottom plates over the 2 µs after the
release, in the run that stays in the high range, and holds the phase of the
tone at the release as well as what is left of the rise. The figures below
were printed on commit 055eae7, after the change of section 7, by
`signoff sim signoff/donquad.toml range_change --corner CORNER --samples 0`
on the extracted VDTA and the cell schematics.

| Corner | Release after ramp (µs) | Release after pd (µs) | Plate residual (mV) | Departure (mV) | Recovery (µs) |
|---|---|---|---|---|---|
| tt | 3.47 | 2.50 | -28.7 | 15.2 | 0.18 |
| slow_cold | 4.14 | 3.33 | -51.8 | 9.1 | 0.18 |
| slow_hot | 3.99 | 2.88 | 35.0 | 9.1 | 0.20 |
| fast_cold | 3.11 | 2.32 | -53.6 | 11.8 | 0.13 |

With six mismatch samples of seed 1 at slow_cold and at fast_cold
(`--samples 6 --seed 1`, commit d10ef23, the single comparator of section
6), where the window is narrowest, every sample released, 4.16 to 4.29 µs
after the ramp at slow_cold and 3.13 to 3.17 µs at fast_cold, with
departures of 9.0 to 12.4 mV and recoveries of 0.13 to 0.18 µs.

The departure and recovery rows allow 60 mV and 2 µs. With the hold bypassed
(the planted fault), the same bench at slow_cold showed a departure of
723 mV at the fall after the ramp (commit da04c4a).

The transient bench (`signoff sim signoff/donquad.toml transient --corner
CORNER --samples 0`, commit da04c4a, before the change of section 6 and the
power margin's smaller followers) no longer shows the dip. The bottom of the
lp swing after the range fall at 10 µs is within 1 mV of its level before it
at every corner (0.717 V at tt, 0.640 V at slow_cold, 0.675 V at slow_hot and
0.760 V at fast_cold), with a glitch of about 20 mV at the fall itself. The
lowpass gain rows are unchanged (-1.64 to -1.52 dB).

The settling bench (`signoff sim signoff/donquad.toml settling --corner
CORNER --samples 0`, code 63, high range, input at vcm) gives
the change of lp's DC level between 4 and 40 µs after the ramp, which was
1.57 mV at tt before the hold. The table was printed on commit e749b6f.

| Corner | lp drift, 4 to 40 µs (mV) | Open bottom plate at 4 µs (mV) | Step settled to 0.1 % (µs) |
|---|---|---|---|
| tt | +0.05 | -8.4 | 0.29 |
| slow_cold | +0.57 | -6.0 | 0.19 |
| slow_hot | +0.64 | -8.3 | 0.43 |
| fast_cold | -0.02 | -9.2 | 0.23 |

The drift is printed as lp_powerup_drift_mv and judged by no row, because
the settling bench takes about 5 minutes a corner.

## 5 Remaining

A range change with a signal present still steps bp and lp by up to about
half the change of the signal since the hold released, so the departure
row holds only at the 100 mVpp of its bench. A signal that is not
symmetric about vcm, or a node whose DC level sits outside the window, can
still keep the hold closed; the hold has no time-out.

## 6 The latch's operating point

The release signal first switched the comparator's tail itself. That left
the latch a DC solution half way, which the operating point of some AC runs
found under mismatch, with the banks held in the low range. The tail is now
switched by a buffered copy of released whose trip is near two thirds of
vdd (note Range hold: the latch half way in the operating point of AC runs).
The figures of section 4 were taken after this change.

## 7 A large input at power-up

The first hold compared the lower of bp and lp against vcm. With a large
input at power-up the lower node is outside the window for most of each
period, and the range-change bench with its tone changed by hand to 1 Vpp at
1 MHz in a scratch copy (not committed) showed no release within 19 µs at
slow_cold on commit 316266c (it released at tt, 3.52 µs after the ramp).
The filter stayed in the low range for as long as the signal lasted.

Each node now has its own comparator, and both feed the integrating
capacitor. A comparator sources its vcm-side current into it and sinks its
node side's, so the capacitor charges when the node spends more than half of
each period above vcm less the window, which any signal symmetric about vcm
does once the node has settled, and discharges while the node is still
rising. Each tail takes half the former current, so the integration time is
unchanged.

The same scratch runs with the two comparators gave the releases below
(after the ramp / after pd falls, µs). The bench's own schedule needs a
release within about 5 µs of the ramp, so at slow_cold with the two faster
tones it stopped after printing the release times.

| Input on in | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| 100 mVpp at 1 MHz (the bench) | 3.47 / 2.50 | 4.14 / 3.33 | 3.99 / 2.88 | 3.11 / 2.32 |
| 1 Vpp at 100 kHz | 3.45 / 2.47 | 3.96 / 3.13 | 3.88 / 2.77 | 3.09 / 2.31 |
| 1 Vpp at 1 MHz | 3.46 / 2.49 | 5.46 / 4.55 | 4.44 / 3.40 | 3.14 / 2.30 |
| 500 mVpp at 5 MHz | 3.58 / 2.70 | 5.57 / 5.16 | 4.10 / 3.00 | 3.27 / 2.49 |

With the two faster tones the departure at a range change is the signal's
own step on the plate, 56 to 217 mV where the bench could read it; with
1 Vpp at 100 kHz the signal changes little within the bench's 0.1 µs
delay, and the departure was 12 to 15 mV.

