* ------------------------------------------------------------------
* sf_buffer.spice  NMOS source follower with 1:20 mirror sink
* ------------------------------------------------------------------

.subckt sf_buffer vdd vss in out ibias

* ------------------------------------------------------------------ follower
* Moderate inversion is needed for gm + gmb near 3 mS at 200 uA, so the output sits near 0.8 V at tt, not 0.5 V.
xm_sf    vdd   in    out  vss sg13_hv_nmos w=80u  l=0.45u ng=8  $ Vgt near 0.1 V, gm + gmb 3.0 mS at 200 uA for 210 MHz into 2 pF

* ------------------------------------------------------------------ sink mirror
xm_ref   ibias ibias vss  vss sg13_hv_nmos w=10u  l=1u    ng=2  $ 5u/1u fingers, Vdsat 0.14 V at slow_cold
xm_sink  out   ibias vss  vss sg13_hv_nmos w=200u l=1u    ng=40 $ 40 fingers for 1:20, 200 uA

.ends sf_buffer
