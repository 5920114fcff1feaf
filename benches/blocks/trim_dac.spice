* trim_dac bench: code sweep, linearity, headroom, settling, power-down
* ------------------------------------------------------------------
* trim_dac.spice  trim DAC testbench at one corner or seed
* ------------------------------------------------------------------

.option method=gear reltol=1e-4
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0
.param vpin=1.0 vpa=2.65

* ------------------------------------------------------------------ supply and reference
vvdd  vdd   0     {vdd}
iref  vdd   iref  10u
vpd   pd    0     0

* ------------------------------------------------------------------ code drivers
vcode0 cs0  0     {vdd*b0}
vcode1 cs1  0     {vdd*b1}
vcode2 cs2  0     {vdd*b2}
vcode3 cs3  0     {vdd*b3}
vcode4 cs4  0     {vdd*b4}
vcode5 cs5  0     {vdd*b5}
rcode0 cs0  code0 1k
rcode1 cs1  code1 1k
rcode2 cs2  code2 1k
rcode3 cs3  code3 1k
rcode4 cs4  code4 1k
rcode5 cs5  code5 1k

* ------------------------------------------------------------------ device under test
xdac vdd 0 iref code0 code1 code2 code3 code4 code5 ib_f1 ib_s1 ib_f2 ib_s2
+ ia1 ia2 ia3 ia4 ibuf1 ibuf2 ibuf3 pd trim_dac

* ------------------------------------------------------------------ pin loads
vib_f1 ib_f1 0    {vpin}
vib_s1 ib_s1 0    {vpin}
vib_f2 ib_f2 0    {vpin}
vib_s2 ib_s2 0    {vpin}
via1   ia1   0    {vpa}
via2   ia2   0    {vpa}
via3   ia3   0    {vpa}
via4   ia4   0    {vpa}
vibuf1 ibuf1 0    1.0
vibuf2 ibuf2 0    1.0
vibuf3 ibuf3 0    1.0

* ------------------------------------------------------------------ power-up and power-down copy
* A second copy with its own supply, so that i(vvdd_t) is the DAC's current
* alone. ib_f1 and ia1 drive squarer-like diode loads, the rest sit at their
* working levels at code 63. pd rises at 10 us and falls at 20 us.
vvdd_t  vdd_t  0      pwl(0 0 1u {vdd})
vref_t  ref_t  0      pwl(0 0 1u {vdd})
iref_t  ref_t  iref_t pwl(0 0 1u 10u)
vpd_t   pd_t_source 0 pwl(0 0 10u 0 10.01u {vdd} 20u {vdd} 20.01u 0)
rpd_t   pd_t_source pd_t 1k

xdac_t vdd_t 0 iref_t code0 code1 code2 code3 code4 code5 ib_t_f1 ib_t_s1 ib_t_f2 ib_t_s2
+ ia_t1 ia_t2 ia_t3 ia_t4 ibuf_t1 ibuf_t2 ibuf_t3 pd_t trim_dac

vmeter_ib ib_t_f1 ib_load 0
xload_ib  ib_load ib_load 0       0       sg13_hv_nmos w=43u l=16u ng=10  $ squarer M2
vmeter_ia ia_t1   ia_load 0
xload_ia1 ia_load ia_load ia_mid  ia_mid  sg13_hv_nmos w=44u l=16u ng=10  $ squarer MB1
xload_ia2 ia_mid  ia_mid  0       0       sg13_hv_nmos w=43u l=16u ng=10  $ squarer MB2
vib_t_s1 ib_t_s1 0 pwl(0 0 1u 1.0)
vib_t_f2 ib_t_f2 0 pwl(0 0 1u 1.0)
vib_t_s2 ib_t_s2 0 pwl(0 0 1u 1.0)
via_t2   ia_t2   0 pwl(0 0 1u {vpa})
via_t3   ia_t3   0 pwl(0 0 1u {vpa})
via_t4   ia_t4   0 pwl(0 0 1u {vpa})
vibuf_t1 ibuf_t1 0 pwl(0 0 1u 1.0)
vibuf_t2 ibuf_t2 0 pwl(0 0 1u 1.0)
vibuf_t3 ibuf_t3 0 pwl(0 0 1u 1.0)

.control
set outs = ( f1 s1 f2 s2 )

* ------------------------------------------------------------------ code sweep at 1.0 V
setplot const
foreach o $outs
  let sweep_{$o} = vector(64)
end
set c = 0
while $c < 64
  let code = $c
  let k0 = code - 2*floor(code/2)
  let k1 = floor(code/2) - 2*floor(code/4)
  let k2 = floor(code/4) - 2*floor(code/8)
  let k3 = floor(code/8) - 2*floor(code/16)
  let k4 = floor(code/16) - 2*floor(code/32)
  let k5 = floor(code/32)
  alterparam b0=$&k0
  alterparam b1=$&k1
  alterparam b2=$&k2
  alterparam b3=$&k3
  alterparam b4=$&k4
  alterparam b5=$&k5
  reset
  op
  let ideal = (42 + code)*0.5
  foreach o $outs
    let x = i(vib_{$o})*1e6
    set ib_{$o}_{$c} = "$&x"
    if $c = 0 or $c = 1 or $c = 7 or $c = 31 or $c = 32 or $c = 63
      let err = (x/ideal - 1)*100
      echo "ib_{$o}_code{$c}_ua = $&x"
      echo "ib_{$o}_code{$c}_err_pct = $&err"
    end
  end
  if $c = 7 or $c = 32
    let m = (i(vib_f1) + i(vib_s1) + i(vib_f2) + i(vib_s2))/4
    let v = ((i(vib_f1)-m)^2 + (i(vib_s1)-m)^2 + (i(vib_f2)-m)^2 + (i(vib_s2)-m)^2)/3
    let s = sqrt(v)/m*100
    echo "ib_code{$c}_spread_pct = $&s"
  end
  let x = i(vib_f1)*1e6
  set last_f1 = "$&x"
  let x = i(vib_s1)*1e6
  set last_s1 = "$&x"
  let x = i(vib_f2)*1e6
  set last_f2 = "$&x"
  let x = i(vib_s2)*1e6
  set last_s2 = "$&x"
  setplot const
  let sweep_f1[$c] = $last_f1
  let sweep_s1[$c] = $last_s1
  let sweep_f2[$c] = $last_f2
  let sweep_s2[$c] = $last_s2
  let next = $c + 1
  set c = "$&next"
end

* ------------------------------------------------------------------ inl and dnl against the end-point line
* In units of the measured step (I63 - I0)/63.
let codes = vector(64)
let inl_worst = 0
let dnl_worst_all = 0
foreach o $outs
  let unit = (sweep_{$o}[63] - sweep_{$o}[0])/63
  let inl = (sweep_{$o} - sweep_{$o}[0] - codes*unit)/unit
  let steps = (sweep_{$o}[1,63] - sweep_{$o}[0,62])/unit - 1
  let x = vecmax(abs(inl))
  let y = vecmax(abs(steps))
  echo "inl_{$o}_units = $&x"
  echo "dnl_{$o}_units = $&y"
  if x > inl_worst
    let inl_worst = x
  end
  if y > dnl_worst_all
    let dnl_worst_all = y
  end
end
echo "inl_units = $&inl_worst"
echo "dnl_units = $&dnl_worst_all"
reset
op

* ------------------------------------------------------------------ step from 31 to 32
let dnl_f1 = ($ib_f1_32 - $ib_f1_31)/0.5 - 1
let dnl_s1 = ($ib_s1_32 - $ib_s1_31)/0.5 - 1
let dnl_f2 = ($ib_f2_32 - $ib_f2_31)/0.5 - 1
let dnl_s2 = ($ib_s2_32 - $ib_s2_31)/0.5 - 1
echo "dnl_31_32_lsb_f1 = $&dnl_f1"
echo "dnl_31_32_lsb_s1 = $&dnl_s1"
echo "dnl_31_32_lsb_f2 = $&dnl_f2"
echo "dnl_31_32_lsb_s2 = $&dnl_s2"
let dnl_worst = dnl_f1
if abs(dnl_s1) > abs(dnl_worst)
  let dnl_worst = dnl_s1
end
if abs(dnl_f2) > abs(dnl_worst)
  let dnl_worst = dnl_f2
end
if abs(dnl_s2) > abs(dnl_worst)
  let dnl_worst = dnl_s2
end
echo "dnl_31_32_lsb = $&dnl_worst"

* ------------------------------------------------------------------ ia, ibuf and bias at code 63
let ia_mean = (i(via1) + i(via2) + i(via3) + i(via4))/4
let ia_var = ((i(via1)-ia_mean)^2 + (i(via2)-ia_mean)^2 + (i(via3)-ia_mean)^2 + (i(via4)-ia_mean)^2)/3
let ia_spread = sqrt(ia_var)/ia_mean*100
foreach j 1 2 3 4
  let x = i(via{$j})*1e6
  echo "ia{$j}_ua = $&x"
end
echo "ia_spread_pct = $&ia_spread"
foreach j 1 2 3
  let x = i(vibuf{$j})*1e6
  echo "ibuf{$j}_ua = $&x"
end
let out_sum = i(vib_f1) + i(vib_s1) + i(vib_f2) + i(vib_s2) + i(via1) + i(via2) + i(via3) + i(via4) + i(vibuf1) + i(vibuf2) + i(vibuf3)
let bias = (-i(vvdd) - out_sum)*1e6
echo "bias_ua = $&bias"

* ------------------------------------------------------------------ headroom at code 63, pins at 1.4 V
alterparam vpin=1.4
reset
op
let worst = 10
foreach o $outs
  foreach d b 0 1 2 3 4 5
    let mp = @n.xdac.xmp_{$o}_{$d}.nsg13_hv_pmos[vds] - @n.xdac.xmp_{$o}_{$d}.nsg13_hv_pmos[vdss]
    let mc = @n.xdac.xmc_{$o}_{$d}.nsg13_hv_pmos[vds] - @n.xdac.xmc_{$o}_{$d}.nsg13_hv_pmos[vdss]
    if mp < worst
      let worst = mp
    end
    if mc < worst
      let worst = mc
    end
  end
end
let x = worst*1000
echo "headroom_ib_mv = $&x"
let worst = 10
foreach j 1 2 3
  let mp = @n.xdac.xmp_buf{$j}.nsg13_hv_pmos[vds] - @n.xdac.xmp_buf{$j}.nsg13_hv_pmos[vdss]
  let mc = @n.xdac.xmc_buf{$j}.nsg13_hv_pmos[vds] - @n.xdac.xmc_buf{$j}.nsg13_hv_pmos[vdss]
  if mp < worst
    let worst = mp
  end
  if mc < worst
    let worst = mc
  end
end
let x = worst*1000
echo "headroom_ibuf_mv = $&x"
let worst = 10
foreach j 1 2 3 4
  let mp = @n.xdac.xmp_ia{$j}.nsg13_hv_pmos[vds] - @n.xdac.xmp_ia{$j}.nsg13_hv_pmos[vdss]
  if mp < worst
    let worst = mp
  end
end
let x = worst*1000
echo "headroom_ia_mv = $&x"
let x = (@n.xdac.xmn_ib.nsg13_hv_nmos[vds] - @n.xdac.xmn_ib.nsg13_hv_nmos[vdss])*1000
echo "headroom_nref_mv = $&x"
let x = v(xdac.nb)
echo "vcasc_v = $&x"
foreach o $outs
  let x = i(vib_{$o})
  set ib_{$o}_hi = "$&x"
end
let x = i(via1)
set ia_hi = "$&x"

* ------------------------------------------------------------------ pin sensitivity, 0.8 V against 1.4 V
alterparam vpin=0.8
alterparam vpa=1.8
reset
op
let pin_f1 = (i(vib_f1)/$ib_f1_hi - 1)*100
let pin_s1 = (i(vib_s1)/$ib_s1_hi - 1)*100
let pin_f2 = (i(vib_f2)/$ib_f2_hi - 1)*100
let pin_s2 = (i(vib_s2)/$ib_s2_hi - 1)*100
echo "ib_f1_pin_pct = $&pin_f1"
echo "ib_s1_pin_pct = $&pin_s1"
echo "ib_f2_pin_pct = $&pin_f2"
echo "ib_s2_pin_pct = $&pin_s2"
let x = (i(via1)/$ia_hi - 1)*100
echo "ia1_pin_pct = $&x"

* ------------------------------------------------------------------ power-up and power-down transient
* Settling is the last time the load current lies outside 0.5 % of its value
* 9 us later, counted from the end of the ramp and from the fall of pd, and 0
* when it never leaves that band.
alterparam vpin=1.0
alterparam vpa=2.65
reset
save vdd_t iref_t pd_t xdac_t.gp xdac_t.ga xdac_t.nb vmeter_ib#branch vmeter_ia#branch vvdd_t#branch
tran 5n 30u 0 20n
let t = time
foreach event 1 2
  if $event = 1
    let start = 1u
    set name = up
  else
    let start = 20.01u
    set name = down
  end
  foreach meter ib ia
    let load = i(vmeter_{$meter})
    let tail = (t ge start + 8.5u) and (t le start + 8.9u)
    let final = mean(load*tail)/mean(tail)
    let window = (t ge start) and (t le start + 8.9u)
    let outside = window * (abs(load/final - 1) gt 0.005)
    let settle = (vecmax(outside*t) - start)*1e6
    if settle < 0
      let settle = 0
    end
    echo "settle_{$meter}_{$name}_us = $&settle"
  end
end

* ------------------------------------------------------------------ power-down, 19 to 20 us
let held = (t ge 19u) and (t le 20u)
let x = mean(-i(vvdd_t)*held)/mean(held)*1e6
echo "idd_pd_ua = $&x"
let x = mean(i(vmeter_ib)*held)/mean(held)*1e9
echo "ib_pd_na = $&x"
let x = mean(i(vmeter_ia)*held)/mean(held)*1e9
echo "ia_pd_na = $&x"
let x = mean(v(iref_t)*held)/mean(held)
echo "iref_pd_v = $&x"
let x = mean((v(vdd_t) - v(xdac_t.gp))*held)/mean(held)*1e3
echo "gp_pd_mv = $&x"
let x = mean((v(vdd_t) - v(xdac_t.ga))*held)/mean(held)*1e3
echo "ga_pd_mv = $&x"
let x = mean((v(vdd_t) - v(xdac_t.nb))*held)/mean(held)*1e3
echo "nb_pd_mv = $&x"
.endc
.end
