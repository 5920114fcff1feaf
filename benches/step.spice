step: lowpass step response at code 63, high range, from a supply ramp
.param code = 63
.include benches/fixture_tran.spice
.options method=gear reltol=1e-4 klu

* 50 mV step at 4 us with a 1 ns edge
vinput in_source 0 pwl(0 0 {ramp} 1.65 4u 1.65 4.001u 1.70)
vrange range_source 0 pwl(0 0 {ramp} {vdd})
vpd    pd_source    0 dc 0

.control
set wr_singlescale
set wr_vecnames
save v(lp) v(in)
tran 1n 6u 0 1n
linearize v(lp) v(in)
wrdata step.txt v(lp) v(in)
.endc
.end
