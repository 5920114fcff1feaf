* ----------------------------------------------------------------------
* fixture_ac.spice  filter under test with static sources, for AC decks
* ----------------------------------------------------------------------
.include cells/vdta.spice
.include cells/donquad.spice

* code bits from .param code, range from .param rng
.param bit0 = {floor(code/1)  - 2*floor(code/2)}
.param bit1 = {floor(code/2)  - 2*floor(code/4)}
.param bit2 = {floor(code/4)  - 2*floor(code/8)}
.param bit3 = {floor(code/8)  - 2*floor(code/16)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
.param bit5 = {floor(code/32) - 2*floor(code/64)}

* supply, reference and common mode
vsupply vdd    0    dc {vdd}
ireference vdd iref dc 10u
vcommon vcm    0    dc 1.65

* input through the source impedance
vinput in_source 0 dc 1.65 ac 1
rinput in_source in 1k

* digital pins through 1 kOhm
vcode0 code0_source 0 dc {vdd*bit0}
vcode1 code1_source 0 dc {vdd*bit1}
vcode2 code2_source 0 dc {vdd*bit2}
vcode3 code3_source 0 dc {vdd*bit3}
vcode4 code4_source 0 dc {vdd*bit4}
vcode5 code5_source 0 dc {vdd*bit5}
vrange range_source 0 dc {vdd*rng}
rcode0 code0_source code0 1k
rcode1 code1_source code1 1k
rcode2 code2_source code2 1k
rcode3 code3_source code3 1k
rcode4 code4_source code4 1k
rcode5 code5_source code5 1k
rrange range_source range 1k

* filter and its loads
xdut vdd 0 iref vcm in lp bp hp code0 code1 code2 code3 code4 code5 range donquad
cload_lp lp 0 2p
cload_bp bp 0 2p
cload_hp hp 0 2p
