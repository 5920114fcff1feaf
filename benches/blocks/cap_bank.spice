* cap_bank block testbench
* ------------------------------------------------------------------
* cap_bank.spice  capacitance in both ranges, ratio and switch resistance
* ------------------------------------------------------------------

.param vcm=1.65
.param cp=0.2p
.option method=gear reltol=1e-4

* ---------------------------------------------------------------- sources
Vdd    vdd    0     {vdd}
Vss    vss    0     0
Vrange range  0     0
Vcm    cm     0     {vcm}
Rbias  cm     top   1g
Itop   0      top   dc 0 ac 1

Xdut   vdd vss top range vdd cap_bank

* Reference copy of the fixed unit, to split the high-range value into
* the fixed part and the residual of the switched-off half.
Vref   ref    0     0
Rref   cm     reftop 1g
Iref   0      reftop dc 0 ac 1
Xrefa  reftop vss   cap_cmim w=35.50u l=35.50u  $ must equal Xfixeda and Xfixedb of cells/cap_bank.spice
Xrefb  reftop vss   cap_cmim w=35.50u l=35.50u

.control
* ---------------------------------------------------------------- low range
op
let vdd_now = v(vdd)
set supply = "$&vdd_now"
let ron_ohm = 1 / @n.xdut.xswitch.nsg13_hv_nmos[gds]
echo "switch_ron_ohm = $&ron_ohm"
ac lin 1 1meg 1meg
let c_low = imag(1 / v(top)) / (2 * pi * 1e6)
let c_low_pf = c_low * 1e12
set c_low = "$&c_low"
echo "c_low_pf = $&c_low_pf"

* ---------------------------------------------------------------- high range
alter Vrange dc = $supply
op
let bottom_mv = v(xdut.bottom) * 1000
echo "bottom_high_mv = $&bottom_mv"

* The switched branch is the top admittance less the reference node, so
* its real impedance at 10 kHz is the leaker.
ac lin 1 10k 10k
let branch = 1 / (1 / v(top) - 1 / v(reftop))
let leak_mohm = real(branch) * 1e-6
echo "leaker_mohm = $&leak_mohm"
ac lin 1 1meg 1meg
let c_high = imag(1 / v(top)) / (2 * pi * 1e6)
let c_ref = imag(1 / v(reftop)) / (2 * pi * 1e6)
let c_high_pf = c_high * 1e12
let residual_ff = (c_high - c_ref) * 1e15
let ratio = $c_low / c_high
let ratio_cp = ($c_low + 0.2e-12) / (c_high + 0.2e-12)
echo "c_high_pf = $&c_high_pf"
echo "residual_ff = $&residual_ff"
echo "ratio = $&ratio"
echo "ratio_with_cp = $&ratio_cp"
.endc
.end
