# Noise: dynamic range short of the stretch row

## 1 Finding

The first cut put the lowpass noise of the filter, trimmed to 4.5 MHz and
integrated from 10 kHz to 20 MHz, at 143.5 µV rms at tt on the transistors.
Against 100 mVpp (35.4 mV rms) that is 47.8 dB, short of the 55 dB stretch row
and of the 51 dB (about 100 µV) that the plan expected. The 1 kΩ source
resistance is left out of every figure here because it belongs to the driver.
It adds about 9 µV in quadrature.

The noise bench (`signoff sim signoff/donquad.toml noise --corner tt`) splits
the transistor .noise run by device class. It trims the low range with the
trim law and integrates each device's own spectrum. At tt the first cut gave
the split below.

| Devices | Noise at lp (µV rms) |
|---|---|
| PMOS loads and their copies in the four transconductors | 95.3 |
| input pairs | 70.2 |
| NMOS output mirrors | 65.3 |
| lp output buffer, mostly its bias reference device | 39.3 |
| trim DAC, through the tail currents and the buffer bias | 25.2 |
| squarers | 11.6 |

## 2 Cause

The PMOS loads (4 µm by 0.55 µm) and the NMOS mirrors (2 µm by 1.5 µm) were
sized for headroom and for the non-dominant poles. Their current noise reaches
the filter nodes unattenuated. The split by frequency shows that flicker noise
dominates. The PMOS loads gave 59.8 µV below 1 MHz alone, with a density of
299 nV/√Hz at 10 kHz against 34 nV/√Hz at 1 MHz. At a given current the
flicker current of a mirror device in strong inversion falls as 1/L², whatever
its width, so the short loads were the worst place for it. The buffer's bias
reference added a white floor of about 8 nV/√Hz directly at the pin, which the
filter does not shape.

## 3 Attempts

Each attempt was re-signed at tt with the noise bench on the extracted VDTA.
The figures are cumulative and exclude the source resistance. Attempt 1 was
run on a scratch merge of the DAC and buffer changes onto commit fd5ed28,
attempt 2 on the same with the transconductor of commit 1c3f61c, and
attempt 3 on commit e243cf5.

| Attempt | Change | Noise at lp (µV rms) | Dynamic range (dB) |
|---|---|---|---|
| first cut | | 143.5 | 47.8 |
| 1 | RC filters on the DAC's mirror gates and on each buffer's sink gate | 135.7 | 48.3 |
| 2 | PMOS loads at L = 1.1 µm and NMOS mirrors at L = 3 µm | 113.6 | 49.9 |
| 3 | transconductor currents and integrating capacitors 1.5 times larger | 92.2 | 51.7 |

Attempt 1 brought the trim DAC term to 6.8 µV and the lp buffer term to
15.1 µV, under the 10 µV and 20 µV aims. Most of the former DAC term was the
channel noise of the lp buffer's bias unit, which the buffer's own gate filter
now removes. The filters are described in the notes on the DAC and the buffer.

Attempt 2 halved the PMOS flicker. The loads then run at Vdsat 0.71 V at
slow_hot, code 63, and Vdsat(copy) + Vgs(mirror) is 2.48 V against the 2.9 V
budget. The load node pole fell to about 300 MHz, which raised Q to 1.034 and
1.083 in the low and high ranges before the capacitors were set again. Longer
loads (L = 2 µm) and narrower ones failed the headroom budget at slow_hot,
with the copy in triode. NMOS mirrors at L = 6 µm let the tail noise through
their slower common-mode path and raised the squarer term from 11 to 24 µV.
A pair of four times the area cut its own term from 71 to 60 µV but raised Q
by 9 % in the high range, so it was not kept.

Attempt 3 scaled gm and both capacitors together, with the tail mirror at 12
ISQ (three fingers a tail unit against the diode's two) and the pairs, loads,
mirrors, banks and range switch 1.5 times wider. The power is 11.73 mW at tt,
code 63, against 12 mW. The capacitor totals were set again for Q at 1.000 and
1.003 and the range ratio at 1.996, and the span rows stay met (2.648, 7.413,
5.275 and 14.81 MHz at tt).

The split after attempt 3 at tt (commit e243cf5) is listed below.

| Devices | Noise at lp (µV rms) |
|---|---|
| PMOS loads and copies | 57.2 |
| input pairs | 56.8 |
| NMOS output mirrors | 40.3 |
| lp output buffer | 15.1 |
| squarers | 9.5 |
| trim DAC | 6.9 |

## 4 Status

The stretch row reads about 51.7 dB at tt after the three attempts and stays
printed unmet. The pairs and the loads now set the noise in about equal parts,
and the remaining route, more capacitance with more current, is closed by the
power row. The figures of every corner are those of the model bench in the
datasheet.
