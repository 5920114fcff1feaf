* sf_buffer bench: bias point, AC response, supply rejection, noise, settling, power-down, distortion
* ------------------------------------------------------------------
* sf_buffer.spice  source follower testbench at one corner
* ------------------------------------------------------------------

.option method=gear reltol=1e-4
.param vin_dc=1.65

* ------------------------------------------------------------------ supply, bias and input
vvdd  vdd  0     dc {vdd} ac 0
ibias vdd  ibias 10u
vin   in   0     dc {vin_dc} ac 1 sin({vin_dc} 0.05 1meg)
vpd   pd   0     0

* ------------------------------------------------------------------ device under test
xbuf vdd 0 in out ibias pd sf_buffer
cload out 0 2p

* ------------------------------------------------------------------ start-up and wake-up
* The DAC's buffer bias rises with the supply and stops while pd is high.
vstart     vdds   0      pwl(0 0 1u {vdd})
istart     vdds   ibs    pwl(0 0 1u 10u 10u 10u 10.01u 0 20u 0 20.01u 10u)
vpd_start  pds_in 0      pwl(0 0 10u 0 10.01u {vdd} 20u {vdd} 20.01u 0)
rpd_start  pds_in pds    1k
vins       ins    0      1.65
xstart vdds 0 ins outs ibs pds sf_buffer
cstart outs 0 2p

* ------------------------------------------------------------------ power-down with the pin held
* The core node keeps its charge near 1.65 V, modelled as 1.65 V behind 100 kOhm.
voff_low   vddl   0      pwl(0 0 1u {vdd})
vpd_low    pdl_in 0      pwl(0 0 1u {vdd})
rpd_low    pdl_in pdl    1k
vcore_low  corel  0      1.65
rcore_low  corel  inl    100k
vhold_low  outl   0      0
xoff_low vddl 0 inl outl ibl pdl sf_buffer
cbias_low  ibl    0      10f

voff_mid   vddm   0      pwl(0 0 1u {vdd})
vpd_mid    pdm_in 0      pwl(0 0 1u {vdd})
rpd_mid    pdm_in pdm    1k
vcore_mid  corem  0      1.65
rcore_mid  corem  inm    100k
vhold_mid  outm   0      1.65
xoff_mid vddm 0 inm outm ibm pdm sf_buffer
cbias_mid  ibm    0      10f

.control
* ------------------------------------------------------------------ bias point
op
let x = v(out)
echo "vout_dc_v = $&x"
let x = (@n.xbuf.xm_sf.nsg13_hv_nmos[gm] + @n.xbuf.xm_sf.nsg13_hv_nmos[gmb])*1e6
echo "gm_us = $&x"
let x = i(vvdd)*(-1e6) + 10
echo "supply_ua = $&x"
let x = @n.xbuf.xm_sink.nsg13_hv_nmos[ids]*1e6
echo "sink_ua = $&x"
let x = @n.xbuf.xm_sink.nsg13_hv_nmos[vdss]*1000
echo "sink_vdsat_mv = $&x"
let x = v(xbuf.drain)
echo "follower_drain_v = $&x"
let x = (v(xbuf.drain) - v(out) - @n.xbuf.xm_sf.nsg13_hv_nmos[vdss])*1000
echo "follower_headroom_mv = $&x"
let x = (@n.xbuf.xm_cas.nsg13_hv_nmos[vds] - @n.xbuf.xm_cas.nsg13_hv_nmos[vdss])*1000
echo "cascode_headroom_mv = $&x"
let x = (@n.xbuf.xm_pcopy.nsg13_hv_pmos[vds] - @n.xbuf.xm_pcopy.nsg13_hv_pmos[vdss])*1000
echo "copy_headroom_mv = $&x"

* ------------------------------------------------------------------ headroom with in at 1.45 V and 1.85 V
alterparam vin_dc=1.45
reset
op
let x = v(out)
echo "vout_low_v = $&x"
let x = (@n.xbuf.xm_sink.nsg13_hv_nmos[vds] - @n.xbuf.xm_sink.nsg13_hv_nmos[vdss])*1000
echo "sink_headroom_mv = $&x"
alterparam vin_dc=1.85
reset
op
let x = (v(xbuf.drain) - v(out) - @n.xbuf.xm_sf.nsg13_hv_nmos[vdss])*1000
echo "follower_headroom_high_mv = $&x"
alterparam vin_dc=1.65
reset

* ------------------------------------------------------------------ small signal
ac dec 50 100k 10g
let g = vdb(out)
let g0 = g[0]
echo "gain_db = $&g0"
let lin = abs(v(out))
let lin0 = lin[0]
echo "gain = $&lin0"
let g3 = g0 - 3
meas ac pole_hz when vdb(out)=g3
let x = pole_hz/1e6
echo "pole_mhz = $&x"
ac lin 1 1meg 1meg
let x = -imag(i(vin))/(2*pi*1e6)*1e15
echo "cin_ff = $&x"

* ------------------------------------------------------------------ noise at out, 10 kHz to 20 MHz
noise v(out) vin dec 20 10k 20meg
let x = onoise_total*1e6
echo "noise_uv = $&x"

* ------------------------------------------------------------------ gain from vdd to out
alter @vin[acmag] = 0
alter @vvdd[acmag] = 1
ac lin 1 10k 10k
let x = abs(v(out))*1000
echo "vdd_gain_10k_mv_per_v = $&x"
ac lin 1 1meg 1meg
let x = abs(v(out))*1000
echo "vdd_gain_1meg_mv_per_v = $&x"
ac lin 1 4.5meg 4.5meg
let x = abs(v(out))*1000
echo "vdd_gain_4meg5_mv_per_v = $&x"
alter @vvdd[acmag] = 0
alter @vin[acmag] = 1

* ------------------------------------------------------------------ settling and power-down current
* The sink current is read as the voltage on its source resistor.
tran 10n 40u
meas tran sink_final_v find v(xstart.ssink) at=39.9u
meas tran sink_ramp_v  find v(xstart.ssink) at=4u
meas tran sink_wake_v  find v(xstart.ssink) at=23u
let x = 100*(sink_ramp_v - sink_final_v)/sink_final_v
echo "startup_error_pct = $&x"
let x = 100*(sink_wake_v - sink_final_v)/sink_final_v
echo "wake_error_pct = $&x"
meas tran supply_low_a avg i(voff_low) from=30u to=40u
meas tran supply_mid_a avg i(voff_mid) from=30u to=40u
let x = -supply_low_a*1e6
echo "pd_supply_pin_0v_ua = $&x"
let x = -supply_mid_a*1e6
echo "pd_supply_pin_1v65_ua = $&x"
meas tran pd_core_v find v(inl) at=39.9u

* ------------------------------------------------------------------ distortion, 100 mVpp at 1 MHz
tran 0.5n 4u 0 0.5n
linearize v(out)
let t = time
let win = (t gt 0.99975e-6) and (t lt 3.99975e-6)
let n = mean(win)
let h1c = mean(v(out)*win*cos(2*pi*1e6*t))/n
let h1s = mean(v(out)*win*sin(2*pi*1e6*t))/n
let h2c = mean(v(out)*win*cos(4*pi*1e6*t))/n
let h2s = mean(v(out)*win*sin(4*pi*1e6*t))/n
let h3c = mean(v(out)*win*cos(6*pi*1e6*t))/n
let h3s = mean(v(out)*win*sin(6*pi*1e6*t))/n
let h4c = mean(v(out)*win*cos(8*pi*1e6*t))/n
let h4s = mean(v(out)*win*sin(8*pi*1e6*t))/n
let h5c = mean(v(out)*win*cos(10*pi*1e6*t))/n
let h5s = mean(v(out)*win*sin(10*pi*1e6*t))/n
let a1 = 2*sqrt(h1c^2 + h1s^2)
let a2 = 2*sqrt(h2c^2 + h2s^2)
let a3 = 2*sqrt(h3c^2 + h3s^2)
let a4 = 2*sqrt(h4c^2 + h4s^2)
let a5 = 2*sqrt(h5c^2 + h5s^2)
let x = a1*2000
echo "vout_pp_mv = $&x"
let x = 20*log10(a2/a1)
echo "hd2_dbc = $&x"
let x = 20*log10(a3/a1)
echo "hd3_dbc = $&x"
let x = 10*log10((a2^2 + a3^2 + a4^2 + a5^2)/a1^2)
echo "thd_dbc = $&x"
.endc
.end
