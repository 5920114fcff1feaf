gm_law: gm of one VDTA against the IB that the trim DAC delivers
.param code = 0 drive_f = 1 drive_s = 0
.include cells/vdta.spice
.options method=gear reltol=1e-4 klu

* supply, reference and common mode
vsupply    vdd 0    dc {vdd}
ireference vdd iref dc 10u
vcommon    vcm 0    dc 1.65

* power-down pin held low
vpd        pd_source 0 dc 0
rpd        pd_source pd 1k

* code pins from .param code
.include benches/fixture_codes.spice

xdac vdd 0 iref code0 code1 code2 code3 code4 code5
+    ib_f ib_s ib_c ib_spare ia_f ia_s ia_c ia_spare ibuf1 ibuf2 ibuf3 0 trim_dac

* VDTA with its terminals held at the common mode
* The F stage is driven at p with z held; the S stage is driven at z.
vmeter_f ib_f ib_f_in 0
vmeter_s ib_s ib_s_in 0
xvdta vdd 0 p vcm z xp xn vcm ib_f_in ib_s_in ia_f ia_s pd vdta
vp  p  0 dc 1.65 ac {drive_f}
vz  z  0 dc 1.65 ac {drive_s}
vxp xp 0 dc 1.65
vxn xn 0 dc 1.65

* squarer check, loaded by a transconductor as in the VDTA
vmeter_b ib_c ib_c_in 0
vmeter_a ia_c ia_c_in 0
xsquare vdd 0 ib_c_in ia_c_in isq_c 0 vdd squarer
vmeter_q isq_c isq_c_in 0
xgm vdd 0 vcm vcm out_p out_n isq_c_in vdd gm_cell
vout_p out_p 0 dc 1.65
vout_n out_n 0 dc 1.65

* spare outputs and buffer biases into their usual loads
xload_ib  ib_spare ib_spare 0 0 sg13_hv_nmos w=4u l=2u ng=1
xload_ia  ia_spare ia_spare 0 0 sg13_hv_nmos w=4u l=2u ng=1
xbuf1 vdd 0 vcm buf1 ibuf1 0 sf_buffer
xbuf2 vdd 0 vcm buf2 ibuf2 0 sf_buffer
xbuf3 vdd 0 vcm buf3 ibuf3 0 sf_buffer
cbuf1 buf1 0 2p
cbuf2 buf2 0 2p
cbuf3 buf3 0 2p

.control
echo "code ib_f_ua ib_s_ua gm_f_us gm_s_us ib_c_ua ia_c_ua isq_ua" > gm_law.txt
foreach code_value 0 9 18 27 32 36 45 54 63
  alterparam code = $code_value
  alterparam drive_f = 1
  alterparam drive_s = 0
  reset
  op
  let ib_f_ua = i(vmeter_f)*1e6
  let ib_s_ua = i(vmeter_s)*1e6
  let ib_c_ua = i(vmeter_b)*1e6
  let ia_c_ua = i(vmeter_a)*1e6
  let isq_ua = i(vmeter_q)*1e6
  set ib_f = "$&ib_f_ua"
  set ib_s = "$&ib_s_ua"
  set ib_c = "$&ib_c_ua"
  set ia_c = "$&ia_c_ua"
  set isq = "$&isq_ua"
  ac lin 1 100k 100k
  let gm_f_us = mag(i(vz))*1e6
  set gm_f = "$&gm_f_us"
  alterparam drive_f = 0
  alterparam drive_s = 1
  reset
  ac lin 1 100k 100k
  let gm_s_us = mag(i(vxp))*1e6
  echo "$code_value $ib_f $ib_s $gm_f $&gm_s_us $ib_c $ia_c $isq" >> gm_law.txt
end
.endc
.end
