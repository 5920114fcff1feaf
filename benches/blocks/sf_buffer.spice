* sf_buffer bench: the three output variants, bias point, AC response, supply rejection, noise, settling, power-down, distortion
* ------------------------------------------------------------------
* sf_buffer.spice  source follower testbench at one corner
* ------------------------------------------------------------------

.option method=gear reltol=1e-4
.param vin_dc=1.65

* ------------------------------------------------------------------ devices under test
* One variant for each output, each with its own supply so that its current
* reads apart. ibias stands in for the DAC leg.
vvdd_lp   vdd_lp    0         dc {vdd} ac 0
ibias_lp  vdd_lp    ibias_lp  2.5u
vin_lp    in_lp     0         dc {vin_dc} ac 1 sin({vin_dc} 0.05 1meg)
xbuf_lp   vdd_lp 0 in_lp out_lp ibias_lp pd sf_buffer fingers=32 follower=16
cload_lp  out_lp    0         2p

vvdd_bp   vdd_bp    0         dc {vdd} ac 0
ibias_bp  vdd_bp    ibias_bp  2.5u
vin_bp    in_bp     0         dc {vin_dc} ac 1
xbuf_bp   vdd_bp 0 in_bp out_bp ibias_bp pd sf_buffer fingers=88 follower=16
cload_bp  out_bp    0         2p

vvdd_hp   vdd_hp    0         dc {vdd} ac 0
ibias_hp  vdd_hp    ibias_hp  2.5u
vin_hp    in_hp     0         dc {vin_dc} ac 1
xbuf_hp   vdd_hp 0 in_hp out_hp ibias_hp pd sf_buffer fingers=32 follower=8
cload_hp  out_hp    0         2p

vpd       pd        0         0

* ------------------------------------------------------------------ start-up and wake-up
* The DAC's buffer bias rises with the supply and stops while pd is high.
vstart     vdds   0      pwl(0 0 1u {vdd})
istart     vdds   ibs    pwl(0 0 1u 2.5u 10u 2.5u 10.01u 0 20u 0 20.01u 2.5u)
vpd_start  pds_in 0      pwl(0 0 10u 0 10.01u {vdd} 20u {vdd} 20.01u 0)
rpd_start  pds_in pds    1k
vins       ins    0      1.65
xstart vdds 0 ins outs ibs pds sf_buffer fingers=88 follower=16
cstart outs 0 2p

* ------------------------------------------------------------------ power-down with the pin held
* The core node keeps its charge near 1.65 V, modelled as 1.65 V behind 100 kOhm.
voff_low   vddl   0      pwl(0 0 1u {vdd})
vpd_low    pdl_in 0      pwl(0 0 1u {vdd})
rpd_low    pdl_in pdl    1k
vcore_low  corel  0      1.65
rcore_low  corel  inl    100k
vhold_low  outl   0      0
xoff_low vddl 0 inl outl ibl pdl sf_buffer fingers=88 follower=16
cbias_low  ibl    0      10f

voff_mid   vddm   0      pwl(0 0 1u {vdd})
vpd_mid    pdm_in 0      pwl(0 0 1u {vdd})
rpd_mid    pdm_in pdm    1k
vcore_mid  corem  0      1.65
rcore_mid  corem  inm    100k
vhold_mid  outm   0      1.65
xoff_mid vddm 0 inm outm ibm pdm sf_buffer fingers=88 follower=16
cbias_mid  ibm    0      10f

.control
* ------------------------------------------------------------------ bias point
op
foreach name lp bp hp
  let x = v(out_{$name})
  echo "vout_{$name}_v = $&x"
  let x = (@n.xbuf_{$name}.xm_sf.nsg13_hv_nmos[gm] + @n.xbuf_{$name}.xm_sf.nsg13_hv_nmos[gmb])*1e6
  echo "gm_{$name}_us = $&x"
  let x = i(vvdd_{$name})*(-1e6)
  echo "supply_{$name}_ua = $&x"
  let x = @n.xbuf_{$name}.xm_sink.nsg13_hv_nmos[ids]*1e6
  echo "sink_{$name}_ua = $&x"
  let x = @n.xbuf_{$name}.xm_sink.nsg13_hv_nmos[vdss]*1000
  echo "sink_vdsat_{$name}_mv = $&x"
  let x = v(xbuf_{$name}.drain)
  echo "follower_drain_{$name}_v = $&x"
  let x = (v(xbuf_{$name}.drain) - v(out_{$name}) - @n.xbuf_{$name}.xm_sf.nsg13_hv_nmos[vdss])*1000
  echo "follower_headroom_{$name}_mv = $&x"
  let x = (@n.xbuf_{$name}.xm_cas.nsg13_hv_nmos[vds] - @n.xbuf_{$name}.xm_cas.nsg13_hv_nmos[vdss])*1000
  echo "cascode_headroom_{$name}_mv = $&x"
  let x = (@n.xbuf_{$name}.xm_pcopy.nsg13_hv_pmos[vds] - @n.xbuf_{$name}.xm_pcopy.nsg13_hv_pmos[vdss])*1000
  echo "copy_headroom_{$name}_mv = $&x"
end

* ------------------------------------------------------------------ headroom with in at 1.45 V and 1.85 V
alterparam vin_dc=1.45
reset
op
foreach name lp bp hp
  let x = v(out_{$name})
  echo "vout_low_{$name}_v = $&x"
  let x = (@n.xbuf_{$name}.xm_sink.nsg13_hv_nmos[vds] - @n.xbuf_{$name}.xm_sink.nsg13_hv_nmos[vdss])*1000
  echo "sink_headroom_{$name}_mv = $&x"
end
alterparam vin_dc=1.85
reset
op
foreach name lp bp hp
  let x = (v(xbuf_{$name}.drain) - v(out_{$name}) - @n.xbuf_{$name}.xm_sf.nsg13_hv_nmos[vdss])*1000
  echo "follower_headroom_high_{$name}_mv = $&x"
end
alterparam vin_dc=1.65
reset

* ------------------------------------------------------------------ small signal
ac dec 50 100k 10g
foreach name lp bp hp
  let g = vdb(out_{$name})
  let g0 = g[0]
  echo "gain_{$name}_db = $&g0"
  let g3 = g0 - 3
  meas ac pole_{$name} when vdb(out_{$name})=g3
  let x = pole_{$name}/1e6
  echo "pole_{$name}_mhz = $&x"
end
ac lin 1 1meg 1meg
foreach name lp bp hp
  let x = -imag(i(vin_{$name}))/(2*pi*1e6)*1e15
  echo "cin_{$name}_ff = $&x"
end

* ------------------------------------------------------------------ noise at out, 10 kHz to 20 MHz
foreach name lp bp hp
  noise v(out_{$name}) vin_{$name} dec 20 10k 20meg
  let x = onoise_total*1e6
  echo "noise_{$name}_uv = $&x"
  destroy all
end

* ------------------------------------------------------------------ gain from vdd to out
foreach name lp bp hp
  alter @vin_{$name}[acmag] = 0
  alter @vvdd_{$name}[acmag] = 1
end
ac lin 1 1meg 1meg
foreach name lp bp hp
  let x = abs(v(out_{$name}))*1000
  echo "vdd_gain_1meg_{$name}_mv_per_v = $&x"
end
ac lin 1 4.5meg 4.5meg
foreach name lp bp hp
  let x = abs(v(out_{$name}))*1000
  echo "vdd_gain_4meg5_{$name}_mv_per_v = $&x"
end
foreach name lp bp hp
  alter @vvdd_{$name}[acmag] = 0
  alter @vin_{$name}[acmag] = 1
end

* ------------------------------------------------------------------ settling and power-down current
* The sink current is read as the voltage on its source resistor, and the
* cascode bias as the follower's drain.
tran 10n 40u
meas tran sink_final_v find v(xstart.ssink) at=39.9u
meas tran sink_ramp_v  find v(xstart.ssink) at=4u
meas tran sink_wake_v  find v(xstart.ssink) at=23u
let x = 100*(sink_ramp_v - sink_final_v)/sink_final_v
echo "startup_error_pct = $&x"
let x = 100*(sink_wake_v - sink_final_v)/sink_final_v
echo "wake_error_pct = $&x"
meas tran drain_final_v find v(xstart.drain) at=39.9u
meas tran drain_ramp_v  find v(xstart.drain) at=4u
meas tran drain_wake_v  find v(xstart.drain) at=23u
let x = 1000*(drain_ramp_v - drain_final_v)
echo "drain_startup_error_mv = $&x"
let x = 1000*(drain_wake_v - drain_final_v)
echo "drain_wake_error_mv = $&x"
meas tran supply_low_a avg i(voff_low) from=30u to=40u
meas tran supply_mid_a avg i(voff_mid) from=30u to=40u
let x = -supply_low_a*1e6
echo "pd_supply_pin_0v_ua = $&x"
let x = -supply_mid_a*1e6
echo "pd_supply_pin_1v65_ua = $&x"
meas tran pd_core_v find v(inl) at=39.9u

* ------------------------------------------------------------------ distortion of lp, 100 mVpp at 1 MHz
tran 0.5n 4u 0 0.5n
linearize v(out_lp)
let t = time
let win = (t gt 0.99975e-6) and (t lt 3.99975e-6)
let n = mean(win)
let h1c = mean(v(out_lp)*win*cos(2*pi*1e6*t))/n
let h1s = mean(v(out_lp)*win*sin(2*pi*1e6*t))/n
let h2c = mean(v(out_lp)*win*cos(4*pi*1e6*t))/n
let h2s = mean(v(out_lp)*win*sin(4*pi*1e6*t))/n
let h3c = mean(v(out_lp)*win*cos(6*pi*1e6*t))/n
let h3s = mean(v(out_lp)*win*sin(6*pi*1e6*t))/n
let h4c = mean(v(out_lp)*win*cos(8*pi*1e6*t))/n
let h4s = mean(v(out_lp)*win*sin(8*pi*1e6*t))/n
let h5c = mean(v(out_lp)*win*cos(10*pi*1e6*t))/n
let h5s = mean(v(out_lp)*win*sin(10*pi*1e6*t))/n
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
