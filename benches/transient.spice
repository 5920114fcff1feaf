transient: whole filter from power-up through both range changes
.param code = 32
.include benches/fixture_tran.spice
.options method=gear reltol=1e-4 klu

* 1 MHz tone of 100 mVpp on the common mode
vinput in_source 0 sin(1.65 0.05 1meg 0 0 0)
* high range at power-up, low from 10 us, high again from 20 us
vrange range_source 0 pwl(0 0 {ramp} {vdd} 10u {vdd} 10.001u 0 20u 0 20.001u {vdd})
vpd    pd_source    0 dc 0

.control
set wr_singlescale
set wr_vecnames
save v(lp) v(in) i(vcommon)
tran 2n 30u 0 2n
linearize v(lp) v(in) i(vcommon)
wrdata transient.txt v(lp) v(in) i(vcommon)
.endc
.end
