response: lowpass, bandpass and highpass at code 32 in both ranges
.param code = 32 rng = 0
.include benches/fixture_ac.spice
.options method=gear reltol=1e-4 klu

.control
set wr_singlescale
set wr_vecnames

* low range, the passband row
ac dec 200 100k 100meg
let lp_gain = mag(v(lp)/v(in))
let bp_gain = mag(v(bp)/v(in))
let hp_gain = mag(v(hp)/v(in))
wrdata response_low.txt lp_gain bp_gain hp_gain

* high range, reported
alterparam rng = 1
reset
ac dec 200 100k 100meg
let lp_gain = mag(v(lp)/v(in))
let bp_gain = mag(v(bp)/v(in))
let hp_gain = mag(v(hp)/v(in))
wrdata response_high.txt lp_gain bp_gain hp_gain
.endc
.end
