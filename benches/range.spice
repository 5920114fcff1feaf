range: bandpass peak at code 32 in both ranges
.param code = 32 rng = 0
.include benches/fixture_ac.spice
.options method=gear reltol=1e-4 klu

.control
set wr_singlescale
set wr_vecnames

* low range
ac dec 200 200k 100meg
let bp_gain = mag(v(bp)/v(in))
wrdata range_low.txt bp_gain

* high range
alterparam rng = 1
reset
ac dec 200 200k 100meg
let bp_gain = mag(v(bp)/v(in))
wrdata range_high.txt bp_gain
.endc
.end
