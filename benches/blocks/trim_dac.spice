* trim_dac bench: code sweep, pin sensitivity, headroom, bias current
* ------------------------------------------------------------------
* trim_dac.spice  trim DAC testbench at one corner or seed
* ------------------------------------------------------------------

.option method=gear reltol=1e-4
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0
.param vpin=1.0 vpa=2.65

* ------------------------------------------------------------------ supply and reference
vvdd  vdd   0     {vdd}
iref  vdd   iref  10u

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
+ ia1 ia2 ia3 ia4 ibuf1 ibuf2 ibuf3 trim_dac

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

.control
set outs = ( f1 s1 f2 s2 )

* ------------------------------------------------------------------ code sweep at 1.0 V
foreach c 0 1 7 31 32 63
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
    let err = (x/ideal - 1)*100
    set ib_{$o}_{$c} = "$&x"
    echo "ib_{$o}_code{$c}_ua = $&x"
    echo "ib_{$o}_code{$c}_err_pct = $&err"
  end
  if $c = 7 or $c = 32
    let m = (i(vib_f1) + i(vib_s1) + i(vib_f2) + i(vib_s2))/4
    let v = ((i(vib_f1)-m)^2 + (i(vib_s1)-m)^2 + (i(vib_f2)-m)^2 + (i(vib_s2)-m)^2)/3
    let s = sqrt(v)/m*100
    echo "ib_code{$c}_spread_pct = $&s"
  end
end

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
.endc
.end
