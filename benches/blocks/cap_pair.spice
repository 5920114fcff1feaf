* cap_pair block testbench
* ------------------------------------------------------------------
* cap_pair.spice  both banks in both ranges, bottom-plate residual
* ------------------------------------------------------------------

.param vcm=1.65
.option method=gear reltol=1e-4

* ---------------------------------------------------------------- sources
* One copy of the pair drives C1 and holds C2 at vcm, the other the
* reverse, so that each node is read with its neighbour at AC ground.
Vdd    vdd    0     {vdd}
Vss    vss    0     0
Vrange range  0     0
Vcm    cm     0     {vcm}
Rbias1 cm     top1  1g
Itop1  0      top1  dc 0 ac 1
Rbias2 cm     top2  1g
Itop2  0      top2  dc 0 ac 1

Xone   vdd vss top1 cm   range vdd cap_pair
Xtwo   vdd vss cm   top2 range vdd cap_pair

* Reference copies of the fixed units, to split the high-range value into
* the fixed units and everything else at the node.
Rref   cm     reftop 1g
Iref   0      reftop dc 0 ac 1
Xrefa  reftop vss   cap_cmim w=35.50u l=35.50u  $ must equal Xfixed1a and Xfixed1b of cells/cap_pair.spice
Xrefb  reftop vss   cap_cmim w=35.50u l=35.50u

.control
* ---------------------------------------------------------------- low range
op
let vdd_now = v(vdd)
set supply = "$&vdd_now"
ac lin 1 1meg 1meg
let y1_low = 1 / v(top1)
let y2_low = 1 / v(top2)
let c1_low_pf = imag(y1_low) / (2 * pi * 1e6) * 1e12
let c2_low_pf = imag(y2_low) / (2 * pi * 1e6) * 1e12
set c1_low = "$&c1_low_pf"
set c2_low = "$&c2_low_pf"
echo "c1_low_pf = $&c1_low_pf"
echo "c2_low_pf = $&c2_low_pf"
let rl1 = real(y1_low)
let il1 = imag(y1_low)
let rl2 = real(y2_low)
let il2 = imag(y2_low)
set rl1 = "$&rl1"
set il1 = "$&il1"
set rl2 = "$&rl2"
set il2 = "$&il2"

* ---------------------------------------------------------------- high range
* The bottom plate divides the top swing as k = Csw / (Csw + Cres), and the
* node admittance drops by k times that of the switched units, so the
* switched units are (Ylow - Yhigh) / k and the bottom-plate residual is
* (Ylow - Yhigh) (1 - k) / k^2.
alter Vrange dc = $supply
op
let b1_mv = v(xone.bottom1) * 1000
let b2_mv = v(xtwo.bottom2) * 1000
echo "bottom1_high_mv = $&b1_mv"
echo "bottom2_high_mv = $&b2_mv"
ac lin 1 1meg 1meg
let w = 2 * pi * 1e6
let y1_high = 1 / v(top1)
let y2_high = 1 / v(top2)
let yref = 1 / v(reftop)
let k1 = v(xone.bottom1) / v(top1)
let k2 = v(xtwo.bottom2) / v(top2)
let dy1 = ($rl1 + j($il1)) - y1_high
let dy2 = ($rl2 + j($il2)) - y2_high
let res1_ff = imag(dy1 * (1 - k1) / (k1 * k1)) / w * 1e15
let res2_ff = imag(dy2 * (1 - k2) / (k2 * k2)) / w * 1e15
let sw1_pf = imag(dy1 / k1) / w * 1e12
let sw2_pf = imag(dy2 / k2) / w * 1e12
let c1_high_pf = imag(y1_high) / w * 1e12
let c2_high_pf = imag(y2_high) / w * 1e12
let fixed_pf = imag(yref) / w * 1e12
let top1_extra_ff = (imag(y1_high - dy1 * (1 - k1) / k1) / w * 1e12 - fixed_pf) * 1000
let top2_extra_ff = (imag(y2_high - dy2 * (1 - k2) / k2) / w * 1e12 - fixed_pf) * 1000
let ratio1 = $c1_low / c1_high_pf
let ratio2 = $c2_low / c2_high_pf
let worse = res1_ff
if res2_ff > res1_ff
  let worse = res2_ff
end
echo "c1_high_pf = $&c1_high_pf"
echo "c2_high_pf = $&c2_high_pf"
echo "switched1_pf = $&sw1_pf"
echo "switched2_pf = $&sw2_pf"
echo "residual1_ff = $&res1_ff"
echo "residual2_ff = $&res2_ff"
echo "residual_ff = $&worse"
echo "top1_extra_ff = $&top1_extra_ff"
echo "top2_extra_ff = $&top2_extra_ff"
echo "ratio1 = $&ratio1"
echo "ratio2 = $&ratio2"
.endc
.end
