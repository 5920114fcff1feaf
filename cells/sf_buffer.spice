* ------------------------------------------------------------------
* sf_buffer.spice  cascoded NMOS source follower with 1:20 sink
* ------------------------------------------------------------------

.subckt sf_buffer vdd vss in out ibias pd

* ------------------------------------------------------------------ follower
* Moderate inversion is needed for gm + gmb near 3 mS at 200 uA, so the output sits near 0.8 V at tt, not 0.5 V.
* The cascode takes vdd off the follower's drain, which at L = 0.45u gave 20 mV/V from vdd to out.
xm_sf     drain in    out    vss sg13_hv_nmos w=80u  l=0.45u ng=8  $ Vgt near 0.1 V, gm + gmb 2.9 mS at 200 uA for 215 MHz into 2 pF
xm_cas    vdd   vcas  drain  vss sg13_hv_nmos w=80u  l=0.45u ng=8  $ same unit as xm_sf, low Vgs keeps the PMOS copy saturated at slow_hot

* ------------------------------------------------------------------ sink mirror
* The gate filter removes the reference's noise, and the degeneration lowers the sink's gm,
* so the filter's own kT/C reaches the pin attenuated about 3.5 times.
xm_ref    ibias ibias sref   vss sg13_hv_nmos w=10u  l=1u    ng=2  $ 5u/1u fingers, Vdsat 0.14 V at slow_cold
xr_ref    sref  vss   vss        rppd         w=2u   l=154u        $ 20 kOhm, 0.2 V at 10 uA
xr_gate   ibias gate  vss        rhigh        w=0.5u l=12.9u       $ 35 kOhm, tau 0.18 us with the reference's 25 kOhm
xc_gate   gate  vss              cap_cmim     w=45u  l=45u         $ 3 pF, settles within 0.5 % 3 us after pd falls at slow_cold
xm_sink   out   gate  ssink  vss sg13_hv_nmos w=200u l=1u    ng=40 $ 40 fingers for 1:20, 200 uA
xr_sink   ssink vss   vss        rppd         w=40u  l=154u        $ 1 kOhm, xr_ref / 20

* ------------------------------------------------------------------ cascode bias
* The stack hangs from vdd on a PMOS copy, so vcas is a Vgs stack above vss and does not follow vdd.
xm_copy   pbias gate  scopy  vss sg13_hv_nmos w=5u   l=1u    ng=1  $ one reference finger, 5 uA
xr_copy   scopy vss   vss        rppd         w=1u   l=154u        $ 40 kOhm, twice xr_ref for half its current
xm_pdio   pbias pbias vdd    vdd sg13_hv_pmos w=20u  l=2u    ng=4  $ Vdsat 0.14 V at 5 uA
xm_pcopy  vcas  pbias vdd    vdd sg13_hv_pmos w=20u  l=2u    ng=4  $ same as xm_pdio, 160 mV above saturation at slow_hot
xc_cas    vcas  vss              cap_cmim     w=26u  l=26u         $ 1 pF, filters the copy's noise on vcas
xm_stack  vcas  vcas  mid    vss sg13_hv_nmos w=2u   l=0.45u ng=1  $ xm_cas at 1/40 of its width and current, so vcas - mid tracks its Vgs
xm_level  mid   mid   vss    vss sg13_hv_nmos w=1u   l=7u    ng=1  $ sets the follower drain near 1.5 V

* ------------------------------------------------------------------ power-down
* Pulling the gate low also stops the copy, so vcas falls and the follower's drain opens.
xm_pdgate gate  pd    vss    vss sg13_hv_nmos w=2u   l=0.45u ng=1  $ discharges xc_gate in about 10 ns
xm_pdin   in    pd    vss    vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ smallest switch, about 1 fF on the core node
xm_pdout  out   pd    vss    vss sg13_hv_nmos w=0.5u l=4u    ng=1  $ holds the pin near vss, about 30 kOhm, so a held pin sees a weak load

.ends sf_buffer
