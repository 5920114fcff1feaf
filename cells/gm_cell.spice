* ------------------------------------------------------------------
* gm_cell.spice  NMOS pair transconductor with mirrored current outputs
* ------------------------------------------------------------------

.subckt gm_cell vdd vss inp inn outp outn isq pdb

* ---------------------------------------------------------------- tail
* The nine units form the 3x3 common-centroid array, so they stay equal
* separate instances: one diode on isq and eight into the tail. Each tail
* unit has three fingers of the diode's two, so the tail is 12 ISQ and gm
* and both capacitors are 1.5 times those of the first cut, for less noise.
Xtaild  isq   isq   vss vss sg13_hv_nmos w=12u  l=1.5u  ng=2  $ Vdsat 0.18 V at 15.3 uA, slow_cold
Xtail1  tail  isq   vss vss sg13_hv_nmos w=18u  l=1.5u  ng=3  $ tail unit, 1.5 diodes
Xtail2  tail  isq   vss vss sg13_hv_nmos w=18u  l=1.5u  ng=3  $ tail unit, 1.5 diodes
Xtail3  tail  isq   vss vss sg13_hv_nmos w=18u  l=1.5u  ng=3  $ tail unit, 1.5 diodes
Xtail4  tail  isq   vss vss sg13_hv_nmos w=18u  l=1.5u  ng=3  $ tail unit, 1.5 diodes
Xtail5  tail  isq   vss vss sg13_hv_nmos w=18u  l=1.5u  ng=3  $ tail unit, 1.5 diodes
Xtail6  tail  isq   vss vss sg13_hv_nmos w=18u  l=1.5u  ng=3  $ tail unit, 1.5 diodes
Xtail7  tail  isq   vss vss sg13_hv_nmos w=18u  l=1.5u  ng=3  $ tail unit, 1.5 diodes
Xtail8  tail  isq   vss vss sg13_hv_nmos w=18u  l=1.5u  ng=3  $ tail unit, 1.5 diodes

* ---------------------------------------------------------------- input pair
Xpairp  loadp inp   tail vss sg13_hv_nmos w=10.5u l=1u   ng=2  $ 435 uS at 92 uA, IC about 25; two fingers for the ABBA pair
Xpairn  loadn inn   tail vss sg13_hv_nmos w=10.5u l=1u   ng=2  $ matched to Xpairp

* ---------------------------------------------------------------- PMOS loads and copies
* Flicker current of a mirror falls as 1/L^2 at a given current, and it was
* the largest noise term at L = 0.55 um. L = 1.1 um quarters it and keeps the
* load node pole near 300 MHz; Vdsat 0.71 V at slow_hot, code 63.
Xloadp  loadp loadp vdd vdd sg13_hv_pmos w=6u  l=1.1u  ng=1  $ diode load
Xloadn  loadn loadn vdd vdd sg13_hv_pmos w=6u  l=1.1u  ng=1  $ diode load
Xsrcp   outp  loadp vdd vdd sg13_hv_pmos w=6u  l=1.1u  ng=1  $ source for outp, Vsd 1.3 V at slow_hot with outp at 1.7 V
Xsrcn   outn  loadn vdd vdd sg13_hv_pmos w=6u  l=1.1u  ng=1  $ source for outn
Xcopyp  mirp  loadp vdd vdd sg13_hv_pmos w=6u  l=1.1u  ng=1  $ feeds the outn sink mirror, Vdsat + Vgs(mirror) 2.48 V at slow_hot
Xcopyn  mirn  loadn vdd vdd sg13_hv_pmos w=6u  l=1.1u  ng=1  $ feeds the outp sink mirror

* ---------------------------------------------------------------- NMOS sinks
Xmirp   mirp  mirp  vss vss sg13_hv_nmos w=4.5u l=3u    ng=1  $ L = 3 um for flicker; Vgs 1.77 V at slow_hot, code 63
Xsinkn  outn  mirp  vss vss sg13_hv_nmos w=4.5u l=3u    ng=1  $ sink for outn
Xmirn   mirn  mirn  vss vss sg13_hv_nmos w=4.5u l=3u    ng=1  $ matched to Xmirp
Xsinkp  outp  mirn  vss vss sg13_hv_nmos w=4.5u l=3u    ng=1  $ sink for outp

* ---------------------------------------------------------------- power-down
* The load gates go to vdd, so the loads, sources and copies stop at once
* rather than leaking down through their own diodes.
Xoffp   loadp pdb   vdd vdd sg13_hv_pmos w=1u  l=0.45u ng=1  $ gate load only in operation
Xoffn   loadn pdb   vdd vdd sg13_hv_pmos w=1u  l=0.45u ng=1  $ gate load only in operation

.ends gm_cell
