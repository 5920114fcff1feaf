* ------------------------------------------------------------------
* range_hold.spice  bottom-plate hold until bp and lp settle
* ------------------------------------------------------------------

.subckt range_hold vdd vss vcm bp lp pd released

* ---------------------------------------------------------------- tails
* A resistor is tail enough, because each decision is a ratio of two pair
* currents and does not depend on their sum. Once the hold has released,
* the tails are opened and tied to vss, so the signal on bp and lp no
* longer reaches vcm through the gates of the pairs.
xm_tail_pd  on      pd   vdd vdd sg13_hv_pmos w=1u   l=0.45u ng=1  $ opens the tails in power-down
xm_tail_rel top     kill on  vdd sg13_hv_pmos w=1u   l=0.45u ng=1  $ opens the tails once released
xr_tail_bp  top     tail_bp vss  rhigh        w=0.5u l=400u        $ about 0.5 uA with the tail near 2.4 V
xr_tail_lp  top     tail_lp vss  rhigh        w=0.5u l=400u        $ same as xr_tail_bp
xm_off_bp   tail_bp kill vss vss sg13_hv_nmos w=1u   l=0.45u ng=1  $ holds the common source at vss once released
xm_off_lp   tail_lp kill vss vss sg13_hv_nmos w=1u   l=0.45u ng=1  $ same as xm_off_bp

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

* ---------------------------------------------------------------- comparators
* One comparator for each node, both into settled. The vcm side of each is
* six times as wide as its node side, so it takes the larger share of its
* tail while its node is near vcm. In weak inversion the window would be
* nUT ln 6 (about 60 mV at 27 C), but each tail carries about 1.1 uA and the
* pairs run in moderate inversion, so it is wider: a node held 100 mV below
* vcm still released the hold at tt and fast_cold (note Range hold: the
* drawn cell, section 3.3). The window is kept well above the offsets of bp and lp
* (3.5 mV and 0.7 mV at slow_cold) so that a part always releases. Each
* comparator sources its vcm-side current into settled and sinks its node
* side's through its mirror, so settled integrates twice the fraction of
* time that the node spends above vcm less the window, less one. While the
* nodes rise that is negative. Once they have settled it is positive, and it
* stays positive with any signal symmetric about vcm on them, because a
* node then spends more than half of each period above vcm less the window.
* The first version had bp and lp on one side of one pair, which followed
* the lower of the two; with 1 Vpp at 1 MHz on in the lower one was outside
* the window for most of each period and the hold never released at
* slow_cold.
xm_bp      low_bp  bp  tail_bp tail_bp sg13_hv_pmos w=2u l=2u ng=1  $ 4 um2, a few fF on bp
xm_ref_bp1 settled vcm tail_bp tail_bp sg13_hv_pmos w=6u l=2u ng=1  $ reference unit 1 of 2, three node units wide
xm_ref_bp2 settled vcm tail_bp tail_bp sg13_hv_pmos w=6u l=2u ng=1  $ reference unit 2 of 2
xm_dio_bp  low_bp  low_bp vss vss     sg13_hv_nmos w=4u l=8u ng=1  $ 32 um2 keeps the mirror's share of offset near 2 mV
xm_mir_bp  settled low_bp vss vss     sg13_hv_nmos w=4u l=8u ng=1  $ same as xm_dio_bp
xm_lp      low_lp  lp  tail_lp tail_lp sg13_hv_pmos w=2u l=2u ng=1  $ same unit as xm_bp, on lp
xm_ref_lp1 settled vcm tail_lp tail_lp sg13_hv_pmos w=6u l=2u ng=1  $ reference unit 1 of 2
xm_ref_lp2 settled vcm tail_lp tail_lp sg13_hv_pmos w=6u l=2u ng=1  $ reference unit 2 of 2
xm_dio_lp  low_lp  low_lp vss vss     sg13_hv_nmos w=4u l=8u ng=1  $ same as xm_dio_bp
xm_mir_lp  settled low_lp vss vss     sg13_hv_nmos w=4u l=8u ng=1  $ same as xm_dio_bp
xm_pd_out  settled pd  vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1  $ no release while pd is high
* xc_settled integrates the comparator currents, so the nodes must stay
* inside the window for a while before the latch turns over, so that the
* overshoot of bp and lp at the end of their rise (about 0.2 us) is not
* taken for the settled level. It was sized for about 1 us; the drawn block
* turns over 0.37 us after a clean arrival at tt, 1.05 us at slow_cold and
* 0.22 us at fast_cold (same note, section 4).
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
