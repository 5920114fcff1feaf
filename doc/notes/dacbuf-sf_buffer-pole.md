# sf_buffer: pole below 200 MHz with gm + gmb above 2.5 mS

## 1. Observation

With a 60u/0.45u follower, `benches/blocks/sf_buffer.spice` at tt reported
gm + gmb = 2.69 mS but a -3 dB frequency of 187.6 MHz into the 2 pF load.

## 2. Cause

The follower source junction, its Cgs and the sink drain junction add about
0.3 pF to the 2 pF load, so 2.5 mS is not enough for 200 MHz. Halving the sink
drain area (0.5u length) moved the pole by less than 1 MHz and lowered the gain.

## 3. Fix

The follower was widened to 80u (ng = 8) for gm + gmb = 3.0 mS. The bench gives
210 MHz at tt and 229 MHz at slow_cold. Input capacitance rose from 33 fF to 44 fF.
slow_hot stays at 184 MHz (gm + gmb = 2.64 mS).
