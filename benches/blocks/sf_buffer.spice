* sf_buffer bench: bias point, AC response, input capacitance, distortion
* ------------------------------------------------------------------
* sf_buffer.spice  source follower testbench at one corner
* ------------------------------------------------------------------

.option method=gear reltol=1e-4
.param vin_dc=1.65

* ------------------------------------------------------------------ supply, bias and input
vvdd  vdd  0     {vdd}
ibias vdd  ibias 10u
vin   in   0     dc {vin_dc} ac 1 sin({vin_dc} 0.05 1meg)

* ------------------------------------------------------------------ device under test
xbuf vdd 0 in out ibias sf_buffer
cload out 0 2p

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

* ------------------------------------------------------------------ sink headroom with in at 1.45 V
alterparam vin_dc=1.45
reset
op
let x = v(out)
echo "vout_low_v = $&x"
let x = (@n.xbuf.xm_sink.nsg13_hv_nmos[vds] - @n.xbuf.xm_sink.nsg13_hv_nmos[vdss])*1000
echo "sink_headroom_mv = $&x"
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
