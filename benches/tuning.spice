tuning: bandpass peak at codes 0 and 63 in both ranges
.param code = 0 rng = 0
.include benches/fixture_ac.spice
.options method=gear reltol=1e-4 klu

.control
set wr_singlescale
set wr_vecnames

* code 0, low range
alterparam code = 0
alterparam rng = 0
reset
ac dec 200 200k 100meg
let bp_gain = mag(v(bp)/v(in))
wrdata tuning_code0_range0.txt bp_gain

* code 63, low range
alterparam code = 63
alterparam rng = 0
reset
ac dec 200 200k 100meg
let bp_gain = mag(v(bp)/v(in))
wrdata tuning_code63_range0.txt bp_gain

* code 0, high range
alterparam code = 0
alterparam rng = 1
reset
ac dec 200 200k 100meg
let bp_gain = mag(v(bp)/v(in))
wrdata tuning_code0_range1.txt bp_gain

* code 63, high range
alterparam code = 63
alterparam rng = 1
reset
ac dec 200 200k 100meg
let bp_gain = mag(v(bp)/v(in))
wrdata tuning_code63_range1.txt bp_gain
.endc
.end
