# cap_bank: MOS leaker loads the bottom plate

## 1. Observation

The first leaker was an hv NMOS of W/L = 0.3u/60u with its gate on range. The cap_bank testbench (benches/blocks/cap_bank.spice) gave only 0.42 MOhm at fast_cold and 0.96 MOhm at slow_hot, below the 2 MOhm minimum. Lengthening it to 300u reached 2.1 MOhm at fast_cold, but the residual capacitance at top in the high range rose to 151 fF (tt), against a 60 fF limit.

## 2. Cause

With its gate at vdd the channel has a sheet resistance of a few kOhm per square and a gate capacitance near 3 fF/um2. A 2 MOhm channel therefore carries about 100 fF of gate capacitance, and at 1 MHz a large part of it is seen at the bottom plate through the distributed channel. The switch contributes only 0.47 fF per um of width.

## 3. Fix

The leaker is an rhigh resistor of 0.5u by 850u. It gives 2.4 MOhm at fast_cold and 4.0 MOhm at slow_cold, and its end capacitance is about 40 fF. The residual is 52 fF at every corner with the 24u switch.

## Testbench reference after the capacitor scaling

The first CI run of the second cut (commit a53f234) read leaker_fast_hot as
1.27 MΩ. The capacitor bank's testbench splits the high-range admittance with
a reference copy of the fixed unit, and that copy still had the first cut's
42.1 µm side after the units grew to 50.84 µm, so the difference was read as
part of the leaker. The reference now has the new size, with a comment that it
must equal Xfixed, and the row reads 2.10 MΩ with the 36 µm switch.
