# Mismatch split of the untrimmed fo

## 1 Result

The untrimmed fo at the known code 21, low range, tt, has a one-sigma
mismatch spread of 1.61 %, of which the gm cells' tail mirrors carry 70 % of
the variance. The split below was made by the mismatch_split bench on commit
ffef55d with `signoff sim signoff/donquad.toml mismatch_split --corner tt
--samples 0`, on the extracted VDTA with its fingers merged. The run took
5 min 26 s on one thread. Its nominal fo was 4.2624 MHz at a Q of 0.9995.

The classes and their spreads are listed in the following table. The DAC
legs are given with their four groups, which add in quadrature.

| Class | Devices | σ of fo (%) | Share of the variance (%) |
|---|---|---|---|
| tails (the 12 µm diode and the tail of each gm cell) | 8 | 1.348 | 70.5 |
| DAC legs | 54 | 0.484 | 9.1 |
| of which the IB reference (xmn_ib, xmn_ref, xmp_ref and its cascode) | 4 | 0.374 | |
| of which the IA reference (xmn_ia, xmp_iaref) | 2 | 0.269 | |
| of which the IA legs | 4 | 0.112 | |
| of which the IB legs | 44 | 0.098 | |
| PMOS loads and copies | 24 | 0.455 | 8.0 |
| squarer loops and replicas | 56 | 0.358 | 5.0 |
| sum mirrors (MPP, MPQ) | 8 | 0.314 | 3.8 |
| NMOS sink mirrors | 16 | 0.279 | 3.0 |
| input pairs | 8 | 0.120 | 0.56 |
| capacitors (banks and Q capacitor) | 7 | 0.009 | 0.003 |
| other (buffers, switches, resistors, terminations, dummies) | 81 | 0.003 | 0.0004 |
| total (root sum of squares) | 262 | 1.605 | 100 |

The largest single terms are the four tail diodes, each of which moves fo by
0.62 to 0.67 % at one sigma. The diode is 12 µm by 1.5 µm and feeds a tail of
twelve times its width, so its own ΔVt of 1.65 mV at an overdrive of 96 mV is
copied into the tail current without averaging. The merged tail units follow
at 0.18 to 0.20 % each. Split by the kit's parameters, ΔVt gives 1.53 %, the
length 0.41 %, the mobility factor 0.22 % and the width 0.08 %. The length
term is largest in the 6 µm by 1.1 µm PMOS loads.

## 2 Method

The operating point is solved with reltol = 1e-7, and every parameter that
the kit's mismatch models draw is stepped by plus and minus one sigma, one
device at a time, in an AC sweep of 11 points over ±2 % around the peak. The
bandpass peak of each sweep is the vertex of a parabola through the gain in
dB against log frequency. The two steps give a linear term a and a quadratic
term b of fo, which for a normal draw add a² + 2b² to the variance and b to
the mean. Every instance is drawn on its own by the kit, so the terms add in
quadrature. The mean shift over all devices is 0.001 %, so fo is linear in
every draw to well within the result.

Every MOS is stepped except the 71 that sit below threshold with less than
1 nA (switches that are off) and tied-off dummies. Switches that are on stay
in at zero current, because their resistance is in the signal path. Every MIM
capacitor and every poly resistor is stepped as well. The bench stops with an
error on a kit device whose mismatch it does not step, and checks that fo
returns to within 0.2 ppm of its first value after the last step.

The kit's coefficients are read from its ngspice model files, as given in the
following table. W and L are in µm and m is the multiplier.

| Device | Parameter and file | Value | Drawn as |
|---|---|---|---|
| HV NMOS | sg13g2_hv_nmos_delvto_mm (sg13g2_moshv_mismatch.lib) | 7 mV·µm | delvto, σ = value/√(m·W·L) (sg13g2_moshv_mod_mismatch.lib) |
| HV NMOS | sg13g2_hv_nmos_factuo_mm | 0.5 %·µm | factuo about 1, σ = value/√(m·W·L) |
| HV NMOS | sg13g2_hv_nmos_dw_mm, sg13g2_hv_nmos_dl_mm | 3 nm | w and l, absolute |
| HV PMOS | sg13g2_hv_pmos_delvto_mm | 4.5 mV·µm | as the NMOS |
| HV PMOS | sg13g2_hv_pmos_factuo_mm | 0.4 %·µm | as the NMOS |
| HV PMOS | sg13g2_hv_pmos_dw_mm, sg13g2_hv_pmos_dl_mm | 3 nm | as the NMOS |
| MIM | cap_carea_mm (capacitors_mod_mismatch.lib) | 1 %·µm | scale = 1 + (cap_carea_mm − 1)/√(W·L) |
| rppd, rhigh | nsmm_rsh, nsmm_w, nsmm_l (resistors_mod_mismatch.lib) | smm_rsh 1.5 % (rppd) and 5 % (rhigh), smm_w and smm_l 0.01 µm | r3_cmc instance parameters in standard deviations, stepped by ±1 |

The bench checks that the model file still draws each parameter in this form,
and fails otherwise.

## 3 Against the mismatch samples

Thirty mismatch samples at tt (seeds 1 to 3) gave σ of about 1.55 % at the
same code. The split's 1.605 % is 3.5 % higher. The difference lies well
inside the sampling error of thirty samples, whose σ has a relative standard
error of about 13 %, so at two standard errors the samples stand for
anything from about 1.15 to 1.95 %. The linearisation adds no error of that size, since the quadratic
terms are negligible. The split is therefore taken as the better estimate,
and neither figure needs a correction.

## 4 Use for tracking mode

The loop of tracking mode holds the master's gm and can track the slave only
as closely as the two match. Terms that the master and slave share drop out,
which are the IB reference (replaced by the loop on the unit gate), to first
order the IA reference that feeds both. Removing these two leaves 1.54 %
for the slave alone. The tail diodes dominate that
remainder, and a master built exactly as the VDTA's gm_cell and squarer brings
its own diode with the same spread. Area on the tail diode (and on the PMOS
loads for the length term) is the most effective place for matching between
master and slave. The pairs, at 0.12 %, matter little.
