power: supply current at code 63 after power-up
.param code = 63
.include benches/fixture_tran.spice
.options method=gear reltol=1e-4 klu

vinput in_source 0 pwl(0 0 {ramp} 1.65)
vrange range_source 0 dc 0
vpd    pd_source    0 dc 0

.control
set wr_singlescale
set wr_vecnames
save v(vdd) i(vsupply)
tran 5n 8u 0 5n
linearize v(vdd) i(vsupply)
wrdata power.txt v(vdd) i(vsupply)
.endc
.end
