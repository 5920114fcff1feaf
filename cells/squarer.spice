* ------------------------------------------------------------------
* squarer.spice  translinear current squarer with replica pedestal
* ------------------------------------------------------------------
* MB1, M1, MC3, M1R and MC3R sit in their own isolated p-wells (isolbox,
* nBuLay tied to vdd) with bulk tied to source. With bulk at vss the loop
* error from body effect reached tens of percent and drifted over corners.

.subckt squarer vdd vss ib ia isq pd pdb

* ---------------------------------------------------------------- level shift
* 2816 um2 for half the pedestal sigma of 704 um2; W/L 2.75 keeps VB
* below 2.2 V at ss -40 C
XMB1  ia   ia   nb   nb   sg13_hv_nmos w=88u   l=32u ng=10
* 2 % narrower than MB1, the tilt that flattens the moderate inversion error
XMB2  nb   nb   vss  vss  sg13_hv_nmos w=86u   l=32u ng=10

* ---------------------------------------------------------------- main loop
* matches MB1; long L for ro, I1 falls to 3.9 uA at the top code
XM1   p    ia   ib   ib   sg13_hv_nmos w=88u   l=32u ng=10
* matches MB2
XM2   ib   ib   vss  vss  sg13_hv_nmos w=86u   l=32u ng=10
* copies I2, matches M2
XM3   c3   ib   vss  vss  sg13_hv_nmos w=86u   l=32u ng=10
* sized as MB1 so c3 equals V(ib) at zero IB
XMC3  p    ia   c3   c3   sg13_hv_nmos w=88u   l=32u ng=10

* ---------------------------------------------------------------- replica loop at zero IB
* The replica runs at 9/10 of the main loop and MPQ copies 9/10 of the main
* sum, so the output gain is 0.9. This cancels the 10 to 15 % excess squaring
* coefficient that moderate inversion gives at these currents.
* 9 of the 10 M1 fingers
XM1R  q    ia   xr   xr   sg13_hv_nmos w=79.2u l=32u ng=9
* 9 of the 10 M2 fingers
XM2R  xr   xr   vss  vss  sg13_hv_nmos w=77.4u l=32u ng=9
* 9 of the 10 M3 fingers
XM3R  c3r  xr   vss  vss  sg13_hv_nmos w=77.4u l=32u ng=9
* 9 of the 10 MC3 fingers
XMC3R q    ia   c3r  c3r  sg13_hv_nmos w=79.2u l=32u ng=9

* ---------------------------------------------------------------- sum mirror
* 2800 um2, scaled with the loop because it carries the whole pedestal;
* wide to keep V(p) up at 3.0 V
XMPP  p    p    vdd  vdd  sg13_hv_pmos w=200u  l=14u ng=10
* 9 of the 10 MPP fingers
XMPQ  q    p    vdd  vdd  sg13_hv_pmos w=180u  l=14u ng=9

* ---------------------------------------------------------------- output cascode and its bias
* MPK holds q near V(p), so the replica drains sit where the main loop
* drains sit, and passes the difference current out of isq.
* wide so V(q) moves little from 2 to 16 uA
XMPK  isq  vk   q    q    sg13_hv_pmos w=40u   l=2u  ng=2
* replica of the MPP gate drive at 2.9 uA
XMPB1 b1   b1   vdd  vdd  sg13_hv_pmos w=8u    l=7u  ng=1
* replica of the MPK gate drive, sets V(q) about V(p)
XMPB2 vk   vk   b1   b1   sg13_hv_pmos w=30u   l=2u  ng=1
* 2.9 uA from IA, no extra reference needed
XMNB  vk   nb   vss  vss  sg13_hv_nmos w=5.5u  l=16u ng=1

* ---------------------------------------------------------------- power-down
* The loop gates hold tens of pF, and left to their own diodes they leak
* down in subthreshold for hundreds of microseconds, with MPP and the loop
* NMOS still conducting from vdd. The switches put every gate on its off rail.
XMPOFF p    pdb  vdd  vdd  sg13_hv_pmos w=1u    l=0.45u ng=1  $ MPP and MPQ off
XMIOFF ia   pd   vss  vss  sg13_hv_nmos w=1u    l=0.45u ng=1  $ loop and replica off
XMNOFF nb   pd   vss  vss  sg13_hv_nmos w=1u    l=0.45u ng=1  $ MB2 and MNB off

.ends squarer
