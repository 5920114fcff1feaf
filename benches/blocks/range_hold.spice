* range_hold bench: release delay once bp and lp have reached vcm
* ------------------------------------------------------------------
* range_hold.spice  release of the drawn range hold after the nodes settle
* ------------------------------------------------------------------

.option method=gear reltol=1e-4

* ------------------------------------------------------------------ device under test
* bp and lp rise to vcm 1 us after the supply ramp and stay there, so the
* delay is read from 2 us.
vvdd      vdd       0         pwl(0 0 1u {vdd})
vvcm      vcm       0         pwl(0 0 1u 1.65)
vbp       bp        0         pwl(0 0 1u 0 2u 1.65)
vlp       lp        0         pwl(0 0 1u 0 2u 1.65)
vpd       pd        0         0
xdut      vdd 0 vcm bp lp pd released range_hold

.control
tran 10n 8u
meas tran held_v find v(released) at=1.9u
meas tran release_s when v(released)={vdd/2} rise=1
let x = (release_s - 2u)*1e6
echo "release_delay_us = $&x"
let x = held_v*1000
echo "held_mv = $&x"
.endc
.end
