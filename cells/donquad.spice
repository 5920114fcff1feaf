* ----------------------------------------------------------------------
* donquad.spice  Donquad tunable biquad, top level
* ----------------------------------------------------------------------
.subckt donquad vdd vss iref vcm in lp bp hp code0 code1 code2 code3 code4 code5 range pd

* ---------------------------------------------------------------- bias
xdac vdd vss iref code0 code1 code2 code3 code4 code5
+    ib_f1 ib_s1 ib_f2 ib_s2 ia1 ia2 ia3 ia4 ibuf1 ibuf2 ibuf3 pd trim_dac

* ---------------------------------------------------------------- filter core
* VDTA1: p = in, n = lp, z = hp, x- = hp, x+ to the dummy
xvdta1 vdd vss in lp_core hp_core x1p hp_core vcm ib_f1 ib_s1 ia1 ia2 pd vdta
* VDTA2: p = hp, n = vcm, z = bp, x+ = lp, x- = hp
xvdta2 vdd vss hp_core vcm bp_core lp_core hp_core vcm ib_f2 ib_s2 ia3 ia4 pd vdta

* integrating capacitors, halved in the high range once the hold releases
* xcap_q makes C2 1.28 pF larger than C1 in both ranges, to cancel the rise
* of Q from the transconductors' excess phase and the wiring of the drawn
* VDTA. The phase acts as a fixed capacitance of about gm times the stage
* delay, so one fixed offset centres Q in both ranges. Both are set on the
* extracted VDTA.
xbanks vdd     vss bp_core lp_core range released cap_pair
xcap_q lp_core vss cap_cmim w=29.17u l=29.17u  $ 1.28 pF, centres Q at 1.00 in both ranges

* bottom-plate hold
* Every range switch stays closed after the supply ramp and after pd falls
* until bp and lp have reached vcm, so the switched bottom plates stay at vss
* while the nodes rise. A bottom plate lifted with its node would otherwise
* decay only through its leaker, and a range fall within tens of us would
* dump it onto bp and lp. The block is placed beside the banks, where
* bp_core and lp_core leave them.
xhold  vdd vss vcm bp_core lp_core pd released range_hold

* unused x+ of VDTA1
* A diode pair near 1.65 V takes this current. It must never go to the vcm
* pin, which is a gate-only input.
xdummy_n  x1p   x1p vss   vss sg13_hv_nmos w=2u l=4u    ng=1  $ same stack as the F-stage termination
xdummy_p  x1p   x1p dummy vdd sg13_hv_pmos w=6u l=4u    ng=1  $ 3x the NMOS width for a middle near 1.65 V
xdummy_pd dummy pd  vdd   vdd sg13_hv_pmos w=2u l=0.45u ng=1  $ opens the stack in power-down, 0.1 V drop at 10 uA

* ---------------------------------------------------------------- outputs
* one drawn cell for each output, sizes in buffers.spice
xbuf_lp vdd vss lp_core lp ibuf1 pd sf_buffer_lp
xbuf_bp vdd vss bp_core bp ibuf2 pd sf_buffer_bp
xbuf_hp vdd vss hp_core hp ibuf3 pd sf_buffer_hp

.ends donquad
