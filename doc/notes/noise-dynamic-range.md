# Noise: dynamic range short of the stretch row

## 1 Finding

The model bench puts the lowpass noise of the filter, trimmed to 4.5 MHz and
integrated from 10 kHz to 20 MHz, at 120 to 158 µV rms over the four corners.
Against 100 mVpp (35.4 mV rms) that is a dynamic range of 47.0 to 49.3 dB, short
of the 55 dB stretch row and of the 51 dB (about 100 µV) that the plan
expected. The figures below come from the model bench of the CI run of commit
07072b5, at the low-range code nearest 4.5 MHz on the transistors. The 1 kΩ source
resistance is left out of the noise because it belongs to the driver; it adds
8 to 10 µV in quadrature.

| Corner | Code | Model (µV) | Transistors (µV) | Model against transistors (dB) | Dynamic range, model (dB) |
|---|---|---|---|---|---|
| tt | 25 | 141.4 | 143.5 | -0.13 | 48.0 |
| slow_cold | 25 | 120.6 | 122.6 | -0.15 | 49.3 |
| slow_hot | 44 | 158.3 | 161.4 | -0.17 | 47.0 |
| fast_cold | 10 | 124.3 | 127.1 | -0.19 | 49.1 |

## 2 Cause

The transistor .noise run of the same bench splits the noise by device class.
At tt the largest contributions, each integrated over the same band, are the
following.

| Devices | Noise at lp (µV rms) |
|---|---|
| PMOS loads and their copies in the four transconductors | 95.3 |
| input pairs | 70.2 |
| NMOS output mirrors | 65.3 |
| lp output buffer, mostly its bias reference device | 39.3 |
| trim DAC, through the tail currents | 25.2 |
| squarers | 11.6 |
| tail mirrors | 4.0 |
| range switches | 2.2 |

The plan's estimate counted the pairs and assumed mirrors at low gm/ID. As
built, the PMOS loads (4 µm by 0.55 µm) and the NMOS mirrors (2 µm by 1.5 µm)
were sized for headroom at slow_cold and for the non-dominant poles, and they
run at a gm/ID close to that of the pairs. Their current noise reaches the
filter nodes unattenuated, so together they add about 1.6 times the pairs'
noise power. The buffer's bias reference device adds a white floor of about
8 nV/√Hz directly at the pin, which is not shaped by the filter.

## 3 What would close it

Longer PMOS loads and NMOS mirrors at lower gm/ID would cut the two largest
terms, at the cost of headroom at slow_cold (section 3 of the plan leaves the
tail 100 mV above saturation there) and of lower mirror poles, which raise Q.
An RC filter on each buffer's bias gate would remove most of the buffer term.
Wider capacitors lower kT/C but raise gm and power in proportion, and the plan
bounds that route at 52.6 dB within 12 mW. None of these was attempted in this
step, because the row is a stretch row and each of them means redrawing the
VDTA. The row is printed unmet with the model's figure.
