# Donquad tunable biquad, IHP SG13G2

## 1 Description

Donquad is a continuous-time biquad for the baseband of a radio receiver. It
takes one input and gives simultaneous lowpass, bandpass and highpass outputs
at Q = 1, with fo set by a 6-bit trim code from 2.6 to 7.4 MHz in the low range
and twice that in the high range (typical process, 3.3 V, 27 C). Two voltage
differencing transconductance amplifiers (VDTA) and two grounded capacitors
form the multifunction filter of Tangsrirat, "Linearly Tunable CMOS Voltage
Differencing Transconductance Amplifier (VDTA)", section 6. Each of the four
transconductors takes its tail current from a MOS translinear squarer, so the
tail is IB²/IA and gm = Km·IB is linear in the trim current IB. One trim DAC
gives the same IB to all four transconductors. A power-down pin stops every
current.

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

   bp and lp each carry a capacitor bank of 8.3 pF, halved by range,
   and lp 1.28 pF more to centre Q
   lp, bp, hp --> cascoded source followers --> output pins, 2 pF each
```

With F the input stage (p, n to z) and S the second stage (z to x+ and x-) of
each VDTA, the node equations give

    D(s) = s² + s·gmF2·gmS2/(gmS1·C1) + gmF1·gmF2·gmS2/(gmS1·C1·C2)
    HP = H0·s²/D,   BP = H0·s·(gmF2/C1)/D,   LP = H0·(gmF2·gmS2/(C1·C2))/D,   H0 = gmF1/gmS1

so that equal gm and C1 = C2 = C give ωo = gm/C, Q = 1 and H0 = 1. The
sensitivity of ωo and Q to each gm and each capacitor is ±1/2. The range pin
switches the bottom plate of part of each capacitor bank, which halves both
integrating capacitors and doubles fo, with the transconductor currents
unchanged. A source follower with a cascode on its drain buffers each output,
so the supply does not reach the pins through the follower.

## 2 Pins

The top level (subcircuit donquad) has the pins below.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V, ground |
| iref | input | 10 µA reference current into the IP, taken to vss in power-down |
| vcm | input | 1.65 V common mode, gate loads only |
| in | input | signal, DC level at vcm |
| lp, bp, hp | output | buffered outputs, DC level near 0.8 V at tt, held near vss in power-down |
| code0 to code5 | input | trim code, IB = (42 + code)·0.5 µA, static CMOS levels of the vdd domain |
| range | input | 0 low range, 1 high range (half the capacitance), static CMOS level |
| pd | input | 1 power-down, 0 operation, static CMOS level |

## 3 Operating conditions

The figures of this datasheet hold under the conditions below, which are also
those of every testbench.

| Parameter | Condition |
|---|---|
| supply | 3.0 to 3.6 V |
| temperature | -40 to 85 C |
| iref | 10 µA |
| vcm | 1.65 V |
| input source | 1 kΩ, DC level at vcm, 100 mVpp largest signal for the specification's rows |
| output loads | 2 pF on each of lp, bp and hp |
| code, range and pd | static, driven through 1 kΩ with 1 ns edges |

The sign-off corners are listed below. Passives (resistors, MIM capacitors)
follow the transistors at each corner. The four crossings of the passives
against the transistors, supply and temperature were run outside CI
(section 9).

| Corner | Process | vdd (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| tt | tt | 3.3 | 27 | typical |
| slow_cold | ss | 3.0 | -40 | wcs |
| slow_hot | ss | 3.0 | 85 | wcs |
| fast_cold | ff | 3.6 | -40 | bcs |

## 4 Electrical characteristics

⟦CI⟧

## 5 Power-down

With pd high every current of the IP stops. The DAC takes iref to vss and
holds its mirror gates on their off rails, the squarers, transconductors and
buffers put every bias gate on its rail, the termination stacks and the x+
dummy are opened, and each buffer pulls its core node and its pin to vss. The
supply current and the wake-up below come from the power-down bench of the
run in section 4, which powers the filter up, holds pd high from 6 to 16 µs
and releases it, with a 20 mVpp tone at the trimmed fo on in. The current is
averaged 8 to 10 µs after pd rises, without the reference current. The wake-up
is the time after pd falls from which the phase of bp against in at the
trimmed fo stays within 1° of its value before power-down, about 0.9 % of fo.

⟦PD⟧

A pin held by the next stage sees the pull-down of about 30 kΩ in
power-down. In the high range the switched bottom plates of the capacitor
banks are pulled below vss with their top plates when pd rises and discharge
through the leakers after pd falls (section 8), which moves the DC level of lp
by about a millivolt over tens of microseconds but not fo.

## 6 Supply rejection

The supply rejection bench trims the low range to 4.5 MHz and drives vdd with
a small signal. The table gives the gain from vdd to each output and the
rejection against that output's largest signal gain (the lowpass peak,
bandpass peak and highpass passband).

⟦PSRR⟧

The cascode on each follower's drain holds the follower's own gain from vdd
near 1 mV/V, so the rejection is that of the filter core.

## 7 Large signals

The specification's rows hold at 100 mVpp. The large-signal bench trims the
low range to 4.5 MHz and steps a 1 MHz tone at in from 100 mVpp to 1.6 Vpp,
taking the lowpass THD over 2 µs at each amplitude. The input at which the
THD reaches -40 dBc is interpolated between the steps.

⟦LARGE⟧

![Lowpass THD against input](plots/large_signal.png)

## 8 Typical curves

The curves below were drawn by `make plots` from the run named in section 4.
Each picture names its run and corner in its footer.

The responses of the three outputs at code 32 in both ranges at tt are shown
below. The passband gain of about -1.56 dB is that of the source followers.

![Lowpass, bandpass and highpass responses](plots/responses.png)

⟦GAINS⟧

fo against code at each corner is shown below, on the transistors and in the
model of section 10.

![fo against code](plots/fo_code.png)

gm against IB of the extracted VDTA, both stages, at each corner:

![gm against IB](plots/gm_ib.png)

The lowpass spectrum of the THD bench (100 mVpp at 1 MHz, trimmed to 4.5 MHz)
and the lowpass step response (50 mV at code 63 in the high range) at tt:

![Lowpass spectrum](plots/thd_spectrum.png)

![Step response](plots/step.png)

⟦SETTLING⟧

The output noise density at lp, trimmed to 4.5 MHz at tt, on the transistors
and in the model, with its integral from 10 kHz:

![Noise density at lp](plots/noise.png)

⟦NOISE⟧

## 9 Trim procedure

Each range is trimmed on its own, once, at the test condition, and its code is
stored for use with that range.

1. Apply the supply, iref and vcm, set the range pin to the range, and set the
   code pins to the known code 21.
2. Drive in with a small sine (10 to 50 mVpp) and find the frequency of the
   largest amplitude at bp.
3. Run the trim command with the range, the known code, the peak in MHz, the
   test temperature and the supply. It prints the code to store.
4. Repeat for the other range.

An example for the low range at tt:

    python3 -m donquad.trim --range low --known-code 21 --peak-mhz 4.231 --temp 27 --supply 3.3
    25

The command refuses a missing, garbled or out-of-range value (temperature
outside -40 to 85 C, supply outside 3.0 to 3.6 V, a peak more than a factor of
two from the target) with a message and a non-zero exit. The law scales the
shape of fo against code through the one measured peak:

    fo(code) = fo(21) · g(IB(code), c) / g(IB(21), c),   g(IB, c) = IB² / (1 + √(1 + 4·c·IB²))

with IB = (42 + code)·0.5 µA in µA, and ln c quadratic in the test temperature
and linear in the supply, with one set of constants for each range. The
constants were fitted on typical process only, so the other corners, the
crossings and the mismatch samples judge the law. The stored code is the one
whose predicted fo lies nearest the target, 4.5 MHz in the low range and
9 MHz in the high range.

The codes chosen and the trimmed errors at the corners (CI run of 07072b5)
and at the crossings (`make crossings-trim` on the same commit) are listed
below, each range trimmed on its own.

| Condition | Process | vdd (V) | Temperature (C) | Passives | Code low / high | fo error low / high (%) |
|---|---|---|---|---|---|---|
| tt | tt | 3.3 | 27 | typical | 25 / 24 | +0.76 / -0.62 |
| slow_cold | ss | 3.0 | -40 | wcs | 25 / 25 | -0.28 / +0.20 |
| slow_hot | ss | 3.0 | 85 | wcs | 43 / 43 | -0.67 / -0.18 |
| fast_cold | ff | 3.6 | -40 | bcs | 10 / 10 | +0.50 / +0.56 |
| fast_hot_low | ff | 3.0 | 85 | bcs | 24 / 24 | +0.12 / +0.21 |
| slow_cold_bcs | ss | 3.0 | -40 | bcs | 14 / 14 | -0.75 / -0.68 |
| fast_cold_wcs | ff | 3.6 | -40 | wcs | 20 / 19 | +0.68 / -0.70 |
| fast_hot_wcs | ff | 3.0 | 85 | wcs | 37 / 37 | -0.23 / +0.25 |

![Trimmed fo error](plots/trim_error.png)

A trim at 27 C leaves fo +14.5 % at -40 C and -11.6 % at 85 C (tt), so the
part must be trimmed at the temperature at which it will be used, or trimmed
again when that changes.

## 10 Model

The model (Python package donquad, module model) predicts fo, Q, the passband
gains and the output noise of every setting from block simulations made at
the same corner by the model bench of the sign-off run. Its equations are the
following.

| Quantity | Equation | Parameters from the block simulations |
|---|---|---|
| IB | IB(code) = IB(0) + code·(IB(63) - IB(0))/63, the DAC's design law | IB at codes 0 and 63 |
| gm of each stage | gm = K·IB²/(1 + √(1 + 4·c·IB²))/(1 + θ·IB), the trim law's shape with a loss at large overdrive | K, c and θ fitted on nine codes, for F, S to x+ and S to x- |
| excess phase | gm(s) = gm/(1 + s·τ) | τ from the phase of gm at 10 MHz |
| node admittances | finite output conductance and port capacitance of each stage, buffer input capacitance, wire loads | VDTA port admittances at 1 MHz, capacitor bank C and series R, the top level's own capacitors |
| outputs | the node equations of hp, bp and lp with the source resistance, solved at each frequency; fo and Q from the bandpass peak and its -3 dB points | buffer gain and pole |
| noise | each stage's output current noise S(1 + fc/f) into its node, the correlated part of S2's two outputs, the lp buffer's own noise | short-circuit output noise at 1 and 10 MHz |

The model maps codes to IB by the design law, so it sees a DAC whose bits
are wired wrongly. The model bench fits these parameters, runs the transistor
filter at all 64 codes in both ranges (a coarse sweep and a fine one around
each peak), and runs a transistor .noise analysis at the 4.5 MHz setting.

The model's figures against the transistors in the CI run of 07072b5 are
listed below. The fo error is the largest over all 64 codes in both ranges,
the noise that of the 4.5 MHz setting in the low range. The last column is the
model bench's time on one core, taken from its run folder.

| Corner | fo error, largest (%) | Q error, largest (%) | Noise, model / transistors (µV) | Model against transistors (dB) | Time (s) |
|---|---|---|---|---|---|
| tt | 0.63 | 0.85 | 141.4 / 143.5 | -0.13 | 159 |
| slow_cold | 0.48 | 0.80 | 120.6 / 122.6 | -0.15 | 339 |
| slow_hot | 1.55 | 0.75 | 158.3 / 161.4 | -0.17 | 148 |
| fast_cold | 0.45 | 0.94 | 124.3 / 127.1 | -0.19 | 301 |

The fo error follows the residual of the gm law's fit over the code, positive
at both ends and negative in the middle, and is largest at slow_hot. The cold
corners take about twice as long as the others.

## 11 Layout

The VDTA is drawn in Magic from the PDK's device generators and is DRC clean
in the PDK's KLayout deck and LVS clean against its schematic. Its input pairs
are common centroid with end dummies, its tail mirrors a 3×3 array with the
diode in the centre, and the loop devices of each squarer sit in isolated
p-wells, matched at pocket level in common centroid with their replicas. The
power-down switches sit outside these arrays. Every filter bench simulates its
extracted netlist, with Magic's parallel fingers merged into one device each
(the wiring capacitance is kept whole).

![The drawn VDTA](vdta_layout.png)

⟦LAYOUT⟧

## 12 Limitations

The following points are open or reported.

⟦LIMITS⟧
