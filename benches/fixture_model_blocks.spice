* ----------------------------------------------------------------------
* fixture_model_blocks.spice  blocks of the filter, one by one, for the model
* ----------------------------------------------------------------------
.include cells/vdta.spice

* supply, reference and common mode
vsupply    vdd 0 dc {vdd}
ireference vdd iref dc 10u
vcommon    vcm 0 dc 1.65

* power-down pin held low
vpd        pd_source 0 dc 0
rpd        pd_source pd 1k

* code pins from .param code
.include benches/fixture_codes.spice

* ---------------------------------------------------------------- trim DAC and VDTA
xdac vdd 0 iref code0 code1 code2 code3 code4 code5
+    ib_f ib_s ib_spare1 ib_spare2 ia_f ia_s ia_spare1 ia_spare2 ibuf1 ibuf2 ibuf3 0 trim_dac
vmeter_f ib_f ib_f_in 0
vmeter_s ib_s ib_s_in 0

* Every port is held at the common mode. The bench gives one source at a
* time its AC magnitude.
xvdta vdd 0 p n z xp xn vcm ib_f_in ib_s_in ia_f ia_s pd vdta
vp  p  0 dc 1.65 ac 0
vn  n  0 dc 1.65 ac 0
vz  z  0 dc 1.65 ac 0
vxp xp 0 dc 1.65 ac 0
vxn xn 0 dc 1.65 ac 0

* noiseless current sensors of the held outputs, 1 V per A
hsense_z   sense_z   0       vz  1
hsense_xp  sense_xp  0       vxp 1
hsense_xn  sense_xn  0       vxn 1
hsense_sum sense_sum sum_mid vxn 1
hsense_mid sum_mid   0       vxp 1

* spare outputs into their usual loads
xload_ib1 ib_spare1 ib_spare1 0 0 sg13_hv_nmos w=4u l=2u ng=1
xload_ib2 ib_spare2 ib_spare2 0 0 sg13_hv_nmos w=4u l=2u ng=1
xload_ia1 ia_spare1 ia_spare1 0 0 sg13_hv_nmos w=4u l=2u ng=1
xload_ia2 ia_spare2 ia_spare2 0 0 sg13_hv_nmos w=4u l=2u ng=1

* ---------------------------------------------------------------- output buffers into their loads
vbuffer    buffer_in    0 dc 1.65 ac 0
vbuffer_bp buffer_bp_in 0 dc 1.65 ac 0
vbuffer_hp buffer_hp_in 0 dc 1.65 ac 0
xbuf1 vdd 0 buffer_in    buffer_out    ibuf1 0 sf_buffer_lp
xbuf2 vdd 0 buffer_bp_in buffer_bp_out ibuf2 0 sf_buffer_bp
xbuf3 vdd 0 buffer_hp_in buf3          ibuf3 0 sf_buffer_hp
cbuf1 buffer_out    0 2p
cbuf2 buffer_bp_out 0 2p
cbuf3 buf3          0 2p

* ---------------------------------------------------------------- capacitor bank in both ranges
* The drawn pair is read at its C1 node, with C2 held at the same level,
* so the model sees the wiring of the extracted banks.
vbank_low  bank_low  0 dc 1.65 ac 0
vbank_high bank_high 0 dc 1.65 ac 0
vbank_c2   bank_c2   0 dc 1.65 ac 0
vrange_low  range_low  0 dc 0
vrange_high range_high 0 dc {vdd}
xbank_low  vdd 0 bank_low  bank_c2 range_low  vdd cap_pair
xbank_high vdd 0 bank_high bank_c2 range_high vdd cap_pair

* the top level's own capacitor on lp is added by the model bench as
* xextra extra 0 ..., copied from the filter's netlist
vextra extra 0 dc 1.65 ac 0
