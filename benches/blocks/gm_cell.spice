* gm_cell block testbench
* ------------------------------------------------------------------
* gm_cell.spice  gm law, output resistance, phase and headroom
* ------------------------------------------------------------------

.param vcm=1.65
.option method=gear reltol=1e-4

* ---------------------------------------------------------------- sources
Vdd   vdd   0    {vdd}
Vss   vss   0    0
Vinp  inp   0    dc {vcm}  ac 0.5
Vinn  inn   0    dc {vcm}  ac -0.5
Voutp outp  0    dc {vcm}  ac 0
Voutn outn  0    dc {vcm}  ac 0
Iisq  0     isq  15.3125u

Xdut  vdd vss inp inn outp outn isq vdd gm_cell

.control
set nmos = ( xtaild xtail1 xtail8 xpairp xpairn xmirp xmirn xsinkp xsinkn )
set pmos = ( xloadp xloadn xsrcp xsrcn xcopyp xcopyn )

* ---------------------------------------------------------------- gm over the trim codes
* The tail is (42 + code)^2 * 0.25 / 22.5 uA and isq is an eighth of it.
* Current out of outp into Voutp is +gm times the differential input.
foreach code 0 9 18 27 36 45 54 63
  let tail_ua = (42 + $code)^2 * 0.25 / 22.5
  let isq_now = tail_ua * 1e-6 / 8
  alter Iisq dc = $&isq_now
  ac lin 1 1k 1k
  let gm_us = real(i(voutp)) * 1e6
  echo "gm_code{$code}_us = $&gm_us"
  let gm_root = gm_us / sqrt(tail_ua)
  set gm_root_{$code} = "$&gm_root"
end
let drop = (1 - $gm_root_0 / $gm_root_63) * 100
echo "gm_root_tail_drop_pct = $&drop"

* ---------------------------------------------------------------- pair inversion at both ends
* IC follows from gm/ID through the EKV relation with n = 1.29 (the
* weak-inversion slope of the pair at Vsb = 0.4 V) and UT at 27 C, so the
* IC figures hold at tt only.
foreach code 0 63
  let isq_now = (42 + $code)^2 * 0.25 / 22.5 * 1e-6 / 8
  alter Iisq dc = $&isq_now
  op
  let gm_id = @n.xdut.xpairp.nsg13_hv_nmos[gm] / @n.xdut.xpairp.nsg13_hv_nmos[ids]
  let ratio = gm_id * 1.29 * 0.025852
  let ic = ((2 / ratio - 1)^2 - 1) / 4
  echo "pair_gm_id_code{$code} = $&gm_id"
  echo "pair_ic_code{$code} = $&ic"
end
alter Iisq dc = 15.3125u

* ---------------------------------------------------------------- phase at the top code
ac dec 100 1k 5g
let lag = -180 / pi * cph(i(voutp))
meas ac phase15 find lag at=15meg
meas ac lag45 when lag=45
let lag45_mhz = lag45 / 1e6
echo "excess_phase_15mhz_deg = $&phase15"
echo "lag45_mhz = $&lag45_mhz"

* ---------------------------------------------------------------- output resistance at the top code
alter Vinp acmag = 0
alter Vinn acmag = 0
alter Voutp acmag = 1
ac lin 1 1k 1k
let rout_kohm = 1e-3 / mag(i(voutp))
echo "rout_outp_kohm = $&rout_kohm"
alter Voutp acmag = 0
alter Voutn acmag = 1
ac lin 1 1k 1k
let rout_kohm = 1e-3 / mag(i(voutn))
echo "rout_outn_kohm = $&rout_kohm"
alter Voutn acmag = 0

* ---------------------------------------------------------------- supply at the top code
op
let supply_ua = -i(vdd) * 1e6
let offset_ua = i(voutp) * 1e6
let tail_mv = v(xdut.tail) * 1000
echo "supply_ua = $&supply_ua"
echo "outp_offset_ua = $&offset_ua"
echo "tail_node_mv = $&tail_mv"

* ---------------------------------------------------------------- headroom
* Vds - Vdsat of every device at inputs 1.60/1.70 V both ways and the
* outputs at both ends of their 1.3 to 2.0 V window.
set margin = 10
set worst = none
set vdsat_tail = 0
foreach vin 1.60 1.70
  alter Vinp dc = $vin
  alter Vinn dc = 3.3 - $vin
  foreach vout 1.3 2.0
    alter Voutp dc = $vout
    alter Voutn dc = $vout
    op
    foreach dev $nmos
      set full = "@n.xdut.{$dev}.nsg13_hv_nmos[vsat]"
      let vsat_now = $full
      if vsat_now < $margin
        set margin = "$&vsat_now"
        set worst = $dev
      end
    end
    foreach dev $pmos
      set full = "@n.xdut.{$dev}.nsg13_hv_pmos[vsat]"
      let vsat_now = $full
      if vsat_now < $margin
        set margin = "$&vsat_now"
        set worst = $dev
      end
    end
    let vdsat_now = @n.xdut.xtail1.nsg13_hv_nmos[vdss]
    if vdsat_now > $vdsat_tail
      set vdsat_tail = "$&vdsat_now"
    end
  end
end
let margin_mv = $margin * 1000
let vdsat_tail_mv = $vdsat_tail * 1000
echo "headroom_min_mv = $&margin_mv"
echo "headroom_worst_device = $worst"
echo "tail_vdsat_mv = $&vdsat_tail_mv"
.endc
.end
