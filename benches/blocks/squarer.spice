squarer block bench
* ------------------------------------------------------------------
* squarer.spice  DC bench for the current squarer block
* ------------------------------------------------------------------

.option method=gear reltol=1e-4

* ---------------------------------------------------------------- supplies
* The DAC currents come from their own rail so that VDD carries only the
* block current.
VDD   vdd   0     {vdd}
VDAC  vdac  0     {vdd}
IA    vdac  ia    22.5u
IB    vdac  ibm   0
VMIB  ibm   ib    0

* ---------------------------------------------------------------- block and load
XS    vdd   0     ib    ia    isq   0 vdd  squarer
VMSQ  isq   isql  0
XLOAD isql  isql  0     0     sg13_hv_nmos w=4u l=2u ng=1

* ---------------------------------------------------------------- start-up copies
* Two more squarers on their own rails see a 1 us supply ramp from 0, with
* the DAC currents rising with it, at code 0 and at the top code. The DC
* analyses hold their rails at the pwl start value.
VDDT   vddt  0     dc 0 pwl(0 0 1u {vdd})
IAT0   vddt  iat0  dc 0 pwl(0 0 1u 22.5u)
IBT0   vddt  ibt0  dc 0 pwl(0 0 1u 21u)
XST0   vddt  0     ibt0  iat0  isqt0 0 vddt squarer
VMT0   isqt0 isqlt0 0
XLT0   isqlt0 isqlt0 0   0     sg13_hv_nmos w=4u l=2u ng=1
IAT63  vddt  iat63 dc 0 pwl(0 0 1u 22.5u)
IBT63  vddt  ibt63 dc 0 pwl(0 0 1u 52.5u)
XST63  vddt  0     ibt63 iat63 isqt63 0 vddt squarer
VMT63  isqt63 isqlt63 0
XLT63  isqlt63 isqlt63 0 0     sg13_hv_nmos w=4u l=2u ng=1

.control
set noaskquit

* ---------------------------------------------------------------- transfer at IA = 22.5 uA
let ia_a = 22.5e-6
dc IB 0 52.5u 0.5u
let ib_a   = i(vmib)
let isq_a  = i(vmsq)
let ideal  = ib_a*ib_a/(8*ia_a)
let isq_zero_na       = isq_a[0]*1e9
let isq_code0_ua      = isq_a[42]*1e6
let isq_mid_ua        = isq_a[73]*1e6
let isq_code63_ua     = isq_a[105]*1e6
let isq_err_code0_pct  = 100*(isq_a[42]/ideal[42] - 1)
let isq_err_mid_pct    = 100*(isq_a[73]/ideal[73] - 1)
let isq_err_code63_pct = 100*(isq_a[105]/ideal[105] - 1)
echo "isq_zero_na = $&isq_zero_na"
echo "isq_code0_ua = $&isq_code0_ua"
echo "isq_mid_ua = $&isq_mid_ua"
echo "isq_code63_ua = $&isq_code63_ua"
echo "isq_err_code0_pct = $&isq_err_code0_pct"
echo "isq_err_mid_pct = $&isq_err_mid_pct"
echo "isq_err_code63_pct = $&isq_err_code63_pct"

* worst error over the code range, 21 to 52.5 uA
let err_range = 100*(isq_a[42,105]/ideal[42,105] - 1)
let isq_err_max_pct = vecmax(err_range)
let isq_err_min_pct = vecmin(err_range)
echo "isq_err_max_pct = $&isq_err_max_pct"
echo "isq_err_min_pct = $&isq_err_min_pct"

* ---------------------------------------------------------------- transfer at IA = 30 uA
alter IA dc = 30u
dc IB 0 52.5u 0.5u
let ia_b = 30e-6
let ib_b   = i(vmib)
let isq_b  = i(vmsq)
let ideal_b = ib_b*ib_b/(8*ia_b)
let isq_zero_ia30_na        = isq_b[0]*1e9
let isq_err_code0_ia30_pct  = 100*(isq_b[42]/ideal_b[42] - 1)
let isq_err_mid_ia30_pct    = 100*(isq_b[73]/ideal_b[73] - 1)
let isq_err_code63_ia30_pct = 100*(isq_b[105]/ideal_b[105] - 1)
echo "isq_zero_ia30_na = $&isq_zero_ia30_na"
echo "isq_err_code0_ia30_pct = $&isq_err_code0_ia30_pct"
echo "isq_err_mid_ia30_pct = $&isq_err_mid_ia30_pct"
echo "isq_err_code63_ia30_pct = $&isq_err_code63_ia30_pct"

* ---------------------------------------------------------------- operating point at the top code
alter IA dc = 22.5u
alter IB dc = 52.5u
op
let vb_v       = v(ia)
let vib_top_v  = v(ib)
let vdd_v      = v(vdd)
let ia_room_v  = v(vdd) - v(ia)
let ib_room_v  = v(vdd) - v(ib)
let idd_top_ua = -i(vdd)*1e6
echo "vb_v = $&vb_v"
echo "vib_top_v = $&vib_top_v"
echo "ia_room_v = $&ia_room_v"
echo "ib_room_v = $&ib_room_v"
echo "idd_top_ua = $&idd_top_ua"

* Vds - Vdsat of every device, from the PSP operating point
let margin_min_mv = 1e6
foreach dev xmb1 xmb2 xm1 xm2 xm3 xmc3 xm1r xm2r xm3r xmc3r xmnb
  let vds_v  = abs(@n.xs.{$dev}.nsg13_hv_nmos[vds])
  let vdsat_v = abs(@n.xs.{$dev}.nsg13_hv_nmos[vdss])
  let margin = 1000*(vds_v - vdsat_v)
  echo "margin_{$dev}_mv = $&margin"
  if margin < margin_min_mv
    let margin_min_mv = margin
  end
end
foreach dev xmpp xmpq xmpk xmpb1 xmpb2
  let vds_v  = abs(@n.xs.{$dev}.nsg13_hv_pmos[vds])
  let vdsat_v = abs(@n.xs.{$dev}.nsg13_hv_pmos[vdss])
  let margin = 1000*(vds_v - vdsat_v)
  echo "margin_{$dev}_mv = $&margin"
  if margin < margin_min_mv
    let margin_min_mv = margin
  end
end
echo "margin_min_mv = $&margin_min_mv"

* ---------------------------------------------------------------- start-up after the supply ramp
* Settling is the last time ISQ is outside 0.5 % of its value at 12 us,
* counted from the end of the ramp; the budget is 3 us.
tran 5n 12u uic
let isq_t0  = i(vmt0)
let isq_t63 = i(vmt63)
let final_t0  = isq_t0[length(isq_t0) - 1]
let final_t63 = isq_t63[length(isq_t63) - 1]
let out_t0  = abs(isq_t0/final_t0 - 1) gt 0.005
let out_t63 = abs(isq_t63/final_t63 - 1) gt 0.005
let isq_settle_code0_us  = 1e6*vecmax(time*out_t0) - 1
let isq_settle_code63_us = 1e6*vecmax(time*out_t63) - 1
meas tran isq_at4_t0 find i(vmt0) at=4u
meas tran isq_at4_t63 find i(vmt63) at=4u
let isq_err_3us_code0_pct  = 100*(isq_at4_t0/final_t0 - 1)
let isq_err_3us_code63_pct = 100*(isq_at4_t63/final_t63 - 1)
echo "isq_settle_code0_us = $&isq_settle_code0_us"
echo "isq_settle_code63_us = $&isq_settle_code63_us"
echo "isq_err_3us_code0_pct = $&isq_err_3us_code0_pct"
echo "isq_err_3us_code63_pct = $&isq_err_3us_code63_pct"
.endc

.end
