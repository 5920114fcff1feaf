# trim_dac: NMOS reference leg short of headroom at slow_cold

## 1. Observation

The first cut used 1u/1u cascode units and L = 4u NMOS input mirror legs. An
operating point at slow_cold (quick deck `t1.sp` in the run folder, pins at 1.0 V
and 1.4 V) gave IB = 51.39 uA at code 63 instead of 52.5 uA (-2.1 %), and the
buffer bias was 9.79 uA.

## 2. Cause

The cascode bias node nb is vdd - Vsg(mirror) - Vsg(cascode), and the cascode
carries about 0.2 V of body effect. At 3.0 V and -40 C, nb fell to 0.41 V, so the
NMOS leg that feeds the master ran near the edge of saturation while its diode sat
at 0.9 V.

## 3. Fix

The cascode units were widened to 2u/1u (lower Vsg, nb rises to 0.45 V) and the
NMOS legs were moved to 16u/8u (lower Vdsat, less drain-voltage sensitivity). The
bench `benches/blocks/trim_dac.spice` now gives -0.90 % at slow_cold and at most
+0.50 % elsewhere, with 191 mV of margin on the NMOS leg.
