* ----------------------------------------------------------------------
* fixture_codes.spice  static code pins through 1 kOhm
* ----------------------------------------------------------------------
.include benches/fixture_bits.spice

* digital pins through 1 kOhm
vcode0 code0_source 0 dc {vdd*bit0}
vcode1 code1_source 0 dc {vdd*bit1}
vcode2 code2_source 0 dc {vdd*bit2}
vcode3 code3_source 0 dc {vdd*bit3}
vcode4 code4_source 0 dc {vdd*bit4}
vcode5 code5_source 0 dc {vdd*bit5}
rcode0 code0_source code0 1k
rcode1 code1_source code1 1k
rcode2 code2_source code2 1k
rcode3 code3_source code3 1k
rcode4 code4_source code4 1k
rcode5 code5_source code5 1k
