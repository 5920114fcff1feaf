* ----------------------------------------------------------------------
* fixture_tran.spice  filter under test from a supply ramp
* ----------------------------------------------------------------------
.include cells/vdta.spice
.include cells/donquad.spice

* The deck sets code and drives in_source, range_source and pd_source itself.
.param ramp = 1u
.include benches/fixture_bits.spice

* supply, reference and common mode ramp together
vsupply    vdd  0    pwl(0 0 {ramp} {vdd})
ireference vdd  iref pwl(0 0 {ramp} 10u)
vcommon    vcm  0    pwl(0 0 {ramp} 1.65)

* input through the source impedance
rinput in_source in 1k

* digital pins through 1 kOhm, following the supply
vcode0 code0_source 0 pwl(0 0 {ramp} {vdd*bit0})
vcode1 code1_source 0 pwl(0 0 {ramp} {vdd*bit1})
vcode2 code2_source 0 pwl(0 0 {ramp} {vdd*bit2})
vcode3 code3_source 0 pwl(0 0 {ramp} {vdd*bit3})
vcode4 code4_source 0 pwl(0 0 {ramp} {vdd*bit4})
vcode5 code5_source 0 pwl(0 0 {ramp} {vdd*bit5})
rcode0 code0_source code0 1k
rcode1 code1_source code1 1k
rcode2 code2_source code2 1k
rcode3 code3_source code3 1k
rcode4 code4_source code4 1k
rcode5 code5_source code5 1k
rrange range_source range 1k
rpd    pd_source    pd    1k

* filter and its loads
xdut vdd 0 iref vcm in lp bp hp code0 code1 code2 code3 code4 code5 range pd donquad
cload_lp lp 0 2p
cload_bp bp 0 2p
cload_hp hp 0 2p
