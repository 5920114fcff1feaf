* trim_dac linearity bench: IB against code, INL and DNL
* ------------------------------------------------------------------
* trim_dac_linearity.spice  IB code sweep of the trim DAC
* ------------------------------------------------------------------

.option method=gear reltol=1e-4
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0

* ------------------------------------------------------------------ supply and reference
vvdd  vdd   0     {vdd}
iref  vdd   iref  10u
vpd   pd    0     0

* ------------------------------------------------------------------ code drivers
vcode0 code0 0    {vdd*b0}
vcode1 code1 0    {vdd*b1}
vcode2 code2 0    {vdd*b2}
vcode3 code3 0    {vdd*b3}
vcode4 code4 0    {vdd*b4}
vcode5 code5 0    {vdd*b5}

* ------------------------------------------------------------------ device under test
xdac vdd 0 iref code0 code1 code2 code3 code4 code5 ib_f1 ib_s1 ib_f2 ib_s2
+ ia1 ia2 ia3 ia4 ibuf1 ibuf2 ibuf3 pd trim_dac

* ------------------------------------------------------------------ pin loads
vib_f1 ib_f1 0    1.0
vib_s1 ib_s1 0    1.0
vib_f2 ib_f2 0    1.0
vib_s2 ib_s2 0    1.0
via1   ia1   0    2.65
via2   ia2   0    2.65
via3   ia3   0    2.65
via4   ia4   0    2.65
vibuf1 ibuf1 0    1.0
vibuf2 ibuf2 0    1.0
vibuf3 ibuf3 0    1.0

.control
set outs = ( f1 s1 f2 s2 )

* ------------------------------------------------------------------ code sweep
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
let dnl_worst = 0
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
  if y > dnl_worst
    let dnl_worst = y
  end
end
echo "inl_units = $&inl_worst"
echo "dnl_units = $&dnl_worst"
let x = sweep_f1[0]
echo "ib_f1_code0_ua = $&x"
let x = sweep_f1[63]
echo "ib_f1_code63_ua = $&x"
.endc
.end
