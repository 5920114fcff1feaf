* ------------------------------------------------------------------
* range_hold.spice  bottom-plate hold until bp and lp settle
* ------------------------------------------------------------------

.subckt range_hold vdd vss vcm bp lp pd released

* ---------------------------------------------------------------- tail
* A resistor is tail enough, because the decision is a ratio of the two
* pair currents and does not depend on their sum. Once the hold has
* released, the tail is opened and tied to vss, so the signal on bp and lp
* no longer reaches vcm through the gates of the pair.
xm_tail_pd  on    pd       vdd vdd sg13_hv_pmos w=1u   l=0.45u ng=1  $ opens the tail in power-down
xm_tail_rel top   kill     on  vdd sg13_hv_pmos w=1u   l=0.45u ng=1  $ opens the tail once released
xr_tail     top   tail     vss     rhigh        w=0.5u l=200u        $ about 1 uA with the tail near 2.4 V
xm_tail_off tail  kill     vss vss sg13_hv_nmos w=1u   l=0.45u ng=1  $ holds the common source at vss once released

* kill turns the comparator off only once released is near vdd. With the
* tail taken from released itself, the latch had a DC solution with
* released half way (1.4 V at fast_cold), the comparator already off and
* the keepers balanced, and the operating point of an AC run found it for
* some mismatch samples, which left the banks in the low range. With the
* comparator alive up to two thirds of vdd, the settled nodes pull the latch
* over at any released below that, so released at vdd is the only DC state
* once bp and lp are settled.
xm_kb_p     kill_b released vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1  $ strong, puts the trip near two thirds of vdd
xm_kb_n     kill_b released vss vss sg13_hv_nmos w=1u l=4u    ng=1  $ weak, same reason
xm_kill_p   kill   kill_b   vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1  $ plain inverter
xm_kill_n   kill   kill_b   vss vss sg13_hv_nmos w=1u l=0.45u ng=1  $ plain inverter

* ---------------------------------------------------------------- comparator
* bp and lp share one side, so that side follows the lower of the two.
* The vcm side is six times as wide, so it wins once both nodes are within
* nUT ln 6 of vcm (about 60 mV at 27 C and 48 mV at -40 C), or the lower
* one within about 45 mV at -40 C with the other at vcm. The window is kept
* well above the offsets of bp and lp so that a part always releases.
xm_bp      low   bp    tail tail sg13_hv_pmos w=2u   l=2u    ng=1  $ 4 um2, a few fF on bp
xm_lp      low   lp    tail tail sg13_hv_pmos w=2u   l=2u    ng=1  $ same unit as xm_bp
xm_ref1    settled vcm tail tail sg13_hv_pmos w=6u   l=2u    ng=1  $ reference unit 1 of 4, three node units wide
xm_ref2    settled vcm tail tail sg13_hv_pmos w=6u   l=2u    ng=1  $ reference unit 2 of 4
xm_ref3    settled vcm tail tail sg13_hv_pmos w=6u   l=2u    ng=1  $ reference unit 3 of 4
xm_ref4    settled vcm tail tail sg13_hv_pmos w=6u   l=2u    ng=1  $ reference unit 4 of 4
xm_diode   low   low   vss  vss  sg13_hv_nmos w=4u   l=8u    ng=1  $ 32 um2 keeps the mirror's share of offset near 2 mV
xm_mirror  settled low vss  vss  sg13_hv_nmos w=4u   l=8u    ng=1  $ same as xm_diode
xm_pd_out  settled pd  vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1  $ no release while pd is high
* xc_settled integrates the comparator current, so the lower node must stay
* inside the window for about 1 us before the latch turns over. The
* overshoot of bp and lp at the end of their rise lasts about 0.2 us and
* would otherwise be taken for the settled level.
xc_settled settled vss  cap_cmim w=16u l=16u                        $ 0.38 pF, also holds settled near vss while the supply rises

* ---------------------------------------------------------------- latch
* settled only sets the latch, so the hold never returns while the part
* runs. pd resets it, and the capacitors start it in the hold state when
* the supply rises.
xm_set     hold  settled vss vss sg13_hv_nmos w=2u   l=0.45u ng=1  $ overrides the keeper once settled passes about 1 V
xm_keep_p  hold  released vdd vdd sg13_hv_pmos w=1u  l=8u    ng=1  $ weak keeper, about 2 uA against xm_set
xm_keep_n  hold  released vss vss sg13_hv_nmos w=1u  l=8u    ng=1  $ weak keeper
xm_out_p   released hold vdd vdd sg13_hv_pmos w=1u   l=2u    ng=1  $ weak enough for xm_arm to win
xm_out_n   released hold vss vss sg13_hv_nmos w=2u   l=0.45u ng=1  $ drives the two bank gates
xm_arm     released pd   vss vss sg13_hv_nmos w=2u   l=0.45u ng=1  $ re-arms the hold in power-down
xc_hold    hold  vdd   cap_cmim w=7u l=7u                          $ 75 fF, holds hold at vdd while the supply rises
xc_released released vss cap_cmim w=7u l=7u                        $ 75 fF, holds released at vss while the supply rises

.ends range_hold
