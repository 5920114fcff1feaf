* ------------------------------------------------------------------
* sf_buffer.spice  cascoded NMOS source follower with ratioed sink
* ------------------------------------------------------------------

* fingers counts the sink's 1.25 uA fingers and follower the 10u fingers of
* the follower and its cascode. Each output sets its own, because bp reads the
* trim peak and needs the fastest follower while lp sets the output noise.
.subckt sf_buffer vdd vss in out ibias pd fingers=32 follower=16

* ------------------------------------------------------------------ follower
* The follower runs in weak to moderate inversion for the most gm + gmb per
* current, so the output sits near 0.84 V at tt.
* The cascode takes vdd off the follower's drain, which at L = 0.45u gave 20 mV/V from vdd to out.
xm_sf     drain in    out    vss sg13_hv_nmos w={10u*follower} l=0.45u ng={follower} $ 10u/0.45u fingers
xm_cas    vdd   vcas  drain  vss sg13_hv_nmos w={10u*follower} l=0.45u ng={follower} $ same unit as xm_sf, low Vgs keeps the PMOS copy saturated at slow_hot

* ------------------------------------------------------------------ sink mirror
* The gate filter removes the reference's noise, and the degeneration lowers the sink's gm,
* so the filter's own kT/C reaches the pin attenuated.
xm_ref    ibias ibias sref   vss sg13_hv_nmos w=5u   l=1u    ng=2  $ two 2.5u/1u fingers at 1.25 uA each
xr_ref    sref  vss   vss        rppd         w=0.5u l=154u        $ 80 kOhm, 0.2 V at 2.5 uA
xr_gate   ibias gate  vss        rhigh        w=0.5u l=12.9u       $ 35 kOhm, corner near 1 MHz with the reference's 100 kOhm
xc_gate   gate  vss              cap_cmim     w=26u  l=26u         $ 1 pF, 2.5 uA slews it and it settles within 0.5 % 3 us after pd falls at slow_cold
xm_sink   out   gate  ssink  vss sg13_hv_nmos w={2.5u*fingers} l=1u ng={fingers} $ reference fingers, 1.25 uA each
xr_sink   ssink vss   vss        rppd         w={0.25u*fingers} l=154u $ 160 kOhm over fingers, 0.2 V like xr_ref

* ------------------------------------------------------------------ cascode bias
* The stack hangs from vdd on a PMOS copy, so vcas is a Vgs stack above vss and does not follow vdd.
xm_copy   pbias gate  scopy  vss sg13_hv_nmos w=5u   l=1u    ng=2  $ two reference fingers, 2.5 uA, charges xc_cas within 3 us at slow_hot
xr_copy   scopy vss   vss        rppd         w=0.5u l=154u        $ 80 kOhm, same as xr_ref
xm_pdio   pbias pbias vdd    vdd sg13_hv_pmos w=20u  l=2u    ng=4  $ Vdsat near 0.1 V at 2.5 uA
xm_pcopy  vcas  pbias vdd    vdd sg13_hv_pmos w=20u  l=2u    ng=4  $ same as xm_pdio
xc_cas    vcas  vss              cap_cmim     w=26u  l=26u         $ 1 pF, filters the copy's noise on vcas
xm_stack  vcas  vcas  mid    vss sg13_hv_nmos w=4u   l=0.45u ng=1  $ 0.6 uA/um, within the cascodes' 0.25 to 0.7 uA/um
xm_level  mid   mid   vss    vss sg13_hv_nmos w=1u   l=12u   ng=1  $ sets the follower drain near 1.45 V at 2.5 uA

* ------------------------------------------------------------------ power-down
* Pulling the gate low also stops the copy, so vcas falls and the follower's drain opens.
xm_pdgate gate  pd    vss    vss sg13_hv_nmos w=2u   l=0.45u ng=1  $ discharges xc_gate in about 10 ns
xm_pdin   in    pd    vss    vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ smallest switch, about 1 fF on the core node
xm_pdout  out   pd    vss    vss sg13_hv_nmos w=0.5u l=4u    ng=1  $ holds the pin near vss, about 30 kOhm, so a held pin sees a weak load

.ends sf_buffer
