* ------------------------------------------------------------------
* sf_buffer.spice  cascoded NMOS source follower with 1:20 sink
* ------------------------------------------------------------------

.subckt sf_buffer vdd vss in out ibias pd

* ------------------------------------------------------------------ follower
* Moderate inversion is needed for gm + gmb near 3 mS at 200 uA, so the output sits near 0.8 V at tt, not 0.5 V.
xm_sf    drain in    out    vss sg13_hv_nmos w=80u  l=0.45u ng=8  $ Vgt near 0.1 V, gm + gmb 3.0 mS at 200 uA for 210 MHz into 2 pF
xm_cas   vdd   vcas  drain  vss sg13_hv_nmos w=80u  l=0.45u ng=8  $ holds the follower drain near 1.35 V, so vdd reaches out only through two gds

* ------------------------------------------------------------------ sink mirror
xm_ref   ibias ibias sref   vss sg13_hv_nmos w=10u  l=1u    ng=2  $ 5u/1u fingers, Vdsat 0.14 V at slow_cold
xr_ref   sref  vss   vss        rppd         w=2u   l=154u        $ 20 kOhm, 0.2 V
xr_gate  ibias gate  vss        rhigh        w=0.5u l=12.9u       $ 35 kOhm, with the reference 25 kOhm tau = 0.18 us on xc_gate
xc_gate  gate  vss              cap_cmim     w=45u  l=45u         $ 3 pF, a 0.9 MHz corner
xm_sink  out   gate  ssink  vss sg13_hv_nmos w=200u l=1u    ng=40 $ 40 fingers for 1:20, 200 uA
xr_sink  ssink vss   vss        rppd         w=40u  l=154u        $ 1 kOhm, 20 times xr_ref

* ------------------------------------------------------------------ cascode bias
* The stack is fed from vdd by a PMOS copy, so vcas is set by Vgs above vss and does not follow vdd.
xm_copy  pbias gate  scopy  vss sg13_hv_nmos w=5u   l=1u    ng=1  $ 5 uA, half a reference finger
xr_copy  scopy vss   vss        rppd         w=1u   l=154u        $ 40 kOhm, twice xr_ref
xm_pdio  pbias pbias vdd    vdd sg13_hv_pmos w=20u  l=2u    ng=4
xm_pcopy vcas  pbias vdd    vdd sg13_hv_pmos w=20u  l=2u    ng=4
xc_cas   vcas  vss              cap_cmim     w=26u  l=26u         $ 1 pF, filters the stack noise
xm_stack vcas  vcas  mid    vss sg13_hv_nmos w=2u   l=0.45u ng=1  $ cascode at 1/40 of its width, so vcas - mid tracks its Vgs
xm_level mid   mid   vss    vss sg13_hv_nmos w=1u   l=7u    ng=1  $ sets the follower drain near 1.5 V

* ------------------------------------------------------------------ power-down
xm_pdgate gate pd    vss    vss sg13_hv_nmos w=2u   l=0.45u ng=1  $ discharges xc_gate
xm_pdin   in   pd    vss    vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ 1 fF on the core node

.ends sf_buffer
