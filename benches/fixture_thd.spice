* ----------------------------------------------------------------------
* fixture_thd.spice  filter from a supply ramp with a 1 MHz tone
* ----------------------------------------------------------------------
.include benches/fixture_tran.spice

* 100 mVpp at 1 MHz on the common mode, low range
vinput in_source 0 sin(1.65 0.05 1meg 0 0 0)
vrange range_source 0 dc 0
vpd    pd_source    0 dc 0
