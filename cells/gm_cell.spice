* ------------------------------------------------------------------
* gm_cell.spice  NMOS pair transconductor with mirrored current outputs
* ------------------------------------------------------------------

.subckt gm_cell vdd vss inp inn outp outn isq

* ---------------------------------------------------------------- tail
* The nine units form the 3x3 common-centroid array, so they stay equal
* separate instances: one diode on isq and eight into the tail.
Xtaild  isq   isq   vss vss sg13_hv_nmos w=12u  l=1.5u  ng=2  $ Vdsat 0.18 V at 15.3 uA, slow_cold
Xtail1  tail  isq   vss vss sg13_hv_nmos w=12u  l=1.5u  ng=2  $ tail unit
Xtail2  tail  isq   vss vss sg13_hv_nmos w=12u  l=1.5u  ng=2  $ tail unit
Xtail3  tail  isq   vss vss sg13_hv_nmos w=12u  l=1.5u  ng=2  $ tail unit
Xtail4  tail  isq   vss vss sg13_hv_nmos w=12u  l=1.5u  ng=2  $ tail unit
Xtail5  tail  isq   vss vss sg13_hv_nmos w=12u  l=1.5u  ng=2  $ tail unit
Xtail6  tail  isq   vss vss sg13_hv_nmos w=12u  l=1.5u  ng=2  $ tail unit
Xtail7  tail  isq   vss vss sg13_hv_nmos w=12u  l=1.5u  ng=2  $ tail unit
Xtail8  tail  isq   vss vss sg13_hv_nmos w=12u  l=1.5u  ng=2  $ tail unit

* ---------------------------------------------------------------- input pair
Xpairp  loadp inp   tail vss sg13_hv_nmos w=7u  l=1u    ng=2  $ 290 uS at 61 uA, IC about 25; two fingers for the ABBA pair
Xpairn  loadn inn   tail vss sg13_hv_nmos w=7u  l=1u    ng=2  $ matched to Xpairp

* ---------------------------------------------------------------- PMOS loads and copies
* Short L keeps the load node pole near 700 MHz, at the cost of ro.
Xloadp  loadp loadp vdd vdd sg13_hv_pmos w=4u  l=0.55u ng=1  $ diode load
Xloadn  loadn loadn vdd vdd sg13_hv_pmos w=4u  l=0.55u ng=1  $ diode load
Xsrcp   outp  loadp vdd vdd sg13_hv_pmos w=4u  l=0.55u ng=1  $ source for outp, ro about 0.8 MOhm
Xsrcn   outn  loadn vdd vdd sg13_hv_pmos w=4u  l=0.55u ng=1  $ source for outn, ro about 0.8 MOhm
Xcopyp  mirp  loadp vdd vdd sg13_hv_pmos w=4u  l=0.55u ng=1  $ feeds the outn sink mirror
Xcopyn  mirn  loadn vdd vdd sg13_hv_pmos w=4u  l=0.55u ng=1  $ feeds the outp sink mirror

* ---------------------------------------------------------------- NMOS sinks
Xmirp   mirp  mirp  vss vss sg13_hv_nmos w=2u  l=1.5u  ng=1  $ Vov 0.9 V puts the mirror pole near 0.9 GHz
Xsinkn  outn  mirp  vss vss sg13_hv_nmos w=2u  l=1.5u  ng=1  $ sink for outn, ro about 0.8 MOhm
Xmirn   mirn  mirn  vss vss sg13_hv_nmos w=2u  l=1.5u  ng=1  $ matched to Xmirp
Xsinkp  outp  mirn  vss vss sg13_hv_nmos w=2u  l=1.5u  ng=1  $ sink for outp, ro about 0.8 MOhm

.ends gm_cell
