* ----------------------------------------------------------------------
* fixture_ac.spice  filter under test with static sources, for AC decks
* ----------------------------------------------------------------------
.include cells/vdta.spice
.include cells/donquad.spice

* supply, reference and common mode
vsupply vdd    0    dc {vdd}
ireference vdd iref dc 10u
vcommon vcm    0    dc 1.65

* input through the source impedance
vinput in_source 0 dc 1.65 ac 1
rinput in_source in 1k

* code pins from .param code, range from .param rng
.include benches/fixture_codes.spice
vrange range_source 0 dc {vdd*rng}
rrange range_source range 1k

* power-down pin low
vpd    pd_source    0 dc 0
rpd    pd_source    pd    1k

* filter and its loads
xdut vdd 0 iref vcm in lp bp hp code0 code1 code2 code3 code4 code5 range pd donquad
cload_lp lp 0 2p
cload_bp bp 0 2p
cload_hp hp 0 2p
