* ------------------------------------------------------------------
* trim_dac.spice  6-bit cascoded PMOS trim DAC with IA and buffer bias
* ------------------------------------------------------------------

.subckt trim_dac vdd vss iref code0 code1 code2 code3 code4 code5 ib_f1 ib_s1 ib_f2 ib_s2
+ ia1 ia2 ia3 ia4 ibuf1 ibuf2 ibuf3 pd

* ------------------------------------------------------------------ power-down
xmi_pdp    pdb    pd     vdd    vdd  sg13_hv_pmos w=1u    l=0.45u ng=1   $ gate load only
xmi_pdn    pdb    pd     vss    vss  sg13_hv_nmos w=1u    l=0.45u ng=1   $ gate load only
* The chip keeps driving iref in power-down, so the reference current is
* taken to vss here and every NMOS mirror gate falls with iref.
xmn_off    iref   pd     vss    vss  sg13_hv_nmos w=2u    l=0.45u ng=1   $ 10 mV at 10 uA
xmn_off_gn gn     pd     vss    vss  sg13_hv_nmos w=1u    l=0.45u ng=1   $ off rail, filter capacitor included
xmp_off_gd gp_diode pdb  vdd    vdd  sg13_hv_pmos w=1u    l=0.45u ng=1   $ off rail, leakage only
xmp_off_gp gp     pdb    vdd    vdd  sg13_hv_pmos w=1u    l=0.45u ng=1   $ off rail, filter capacitor included
xmp_off_nb nb     pdb    vdd    vdd  sg13_hv_pmos w=1u    l=0.45u ng=1   $ cascodes and bit switches off
xmp_off_ad ga_diode pdb  vdd    vdd  sg13_hv_pmos w=1u    l=0.45u ng=1   $ off rail, leakage only
xmp_off_ga ga     pdb    vdd    vdd  sg13_hv_pmos w=1u    l=0.45u ng=1   $ off rail, filter capacitor included

* ------------------------------------------------------------------ input mirror
xmn_ref    iref   iref   vss    vss  sg13_hv_nmos w=16u   l=8u    ng=4   $ L=8u and Vdsat near 0.2 V hold the copies within 1 % with drains at 0.45 V
xr_gn      iref   gn     vss   rppd         w=0.5u l=1.67u   $ 1 kOhm, below the diode's own noise
* Four 0.75 pF units, because the kit's MIM is at most 30 um on a side.
xc_gn_a    gn     vss    cap_cmim w=22.36u l=22.36u  $ 3 pF in all, charged by iref within 0.3 us
xc_gn_b    gn     vss    cap_cmim w=22.36u l=22.36u
xc_gn_c    gn     vss    cap_cmim w=22.36u l=22.36u
xc_gn_d    gn     vss    cap_cmim w=22.36u l=22.36u
xmn_ib     nb     gn     vss    vss  sg13_hv_nmos w=32u   l=8u    ng=8   $ 20 uA into the IB master
xmn_ia     ga_diode gn   vss    vss  sg13_hv_nmos w=16u   l=8u    ng=4   $ 10 uA into the IA master

* ------------------------------------------------------------------ ib master
* Every leg is a 1u/8u unit under a 2u/1u cascode. The master stacks two diodes, so each
* output mirror runs at Vsd = Vsg exactly like the master and the ratio holds at every corner.
xmp_ref    gp_diode gp_diode vdd vdd sg13_hv_pmos w=40u l=8u    ng=40  $ 40 units, 20 uA slews the unit gates within the settling budget
xmc_ref    nb     nb     gp_diode vdd sg13_hv_pmos w=80u l=1u    ng=40  $ 40 cascode units, wide for low Vsg so nb stays above 0.45 V

* ------------------------------------------------------------------ gate filter
* The unit gates (about 20 pF) and xc_gp filter the noise of the master and of
* the input mirror. R stays small because its own noise is flat up to the pole,
* and the gate charge from 20 uA already takes most of the settling budget.
* xc_gp sits on vdd so that a supply step moves gate and source together.
xr_gp      gp_diode gp   vss   rppd         w=0.5u l=5.57u   $ 3 kOhm, in series with the 1/gm of the master
xc_gp      gp     vdd    cap_cmim w=25.82u l=25.82u  $ 1 pF to vdd

* ------------------------------------------------------------------ bit inverters
* The inverters pull low to nb instead of vss, so an enabled bit switch also works as its cascode.
* In power-down nb rises to vdd and opens the inverters' NMOS, so each switch gate gets its own pull-up.
xmi_p0     sw0    code0  vdd    vdd  sg13_hv_pmos w=1u    l=0.45u ng=1   $ gate load only
xmi_n0     sw0    code0  nb     vss  sg13_hv_nmos w=1u    l=0.45u ng=1   $ gate load only
xmi_p1     sw1    code1  vdd    vdd  sg13_hv_pmos w=1u    l=0.45u ng=1   $ gate load only
xmi_n1     sw1    code1  nb     vss  sg13_hv_nmos w=1u    l=0.45u ng=1   $ gate load only
xmi_p2     sw2    code2  vdd    vdd  sg13_hv_pmos w=1u    l=0.45u ng=1   $ gate load only
xmi_n2     sw2    code2  nb     vss  sg13_hv_nmos w=1u    l=0.45u ng=1   $ gate load only
xmi_p3     sw3    code3  vdd    vdd  sg13_hv_pmos w=1u    l=0.45u ng=1   $ gate load only
xmi_n3     sw3    code3  nb     vss  sg13_hv_nmos w=1u    l=0.45u ng=1   $ gate load only
xmi_p4     sw4    code4  vdd    vdd  sg13_hv_pmos w=1u    l=0.45u ng=1   $ gate load only
xmi_n4     sw4    code4  nb     vss  sg13_hv_nmos w=1u    l=0.45u ng=1   $ gate load only
xmi_p5     sw5    code5  vdd    vdd  sg13_hv_pmos w=1u    l=0.45u ng=1   $ gate load only
xmi_n5     sw5    code5  nb     vss  sg13_hv_nmos w=1u    l=0.45u ng=1   $ gate load only
xmp_off_s0 sw0    pdb    vdd    vdd  sg13_hv_pmos w=1u    l=0.45u ng=1   $ off rail in power-down
xmp_off_s1 sw1    pdb    vdd    vdd  sg13_hv_pmos w=1u    l=0.45u ng=1   $ off rail in power-down
xmp_off_s2 sw2    pdb    vdd    vdd  sg13_hv_pmos w=1u    l=0.45u ng=1   $ off rail in power-down
xmp_off_s3 sw3    pdb    vdd    vdd  sg13_hv_pmos w=1u    l=0.45u ng=1   $ off rail in power-down
xmp_off_s4 sw4    pdb    vdd    vdd  sg13_hv_pmos w=1u    l=0.45u ng=1   $ off rail in power-down
xmp_off_s5 sw5    pdb    vdd    vdd  sg13_hv_pmos w=1u    l=0.45u ng=1   $ off rail in power-down

* ------------------------------------------------------------------ ib_f1
xmp_f1_b   df1b   gp     vdd    vdd  sg13_hv_pmos w=42u   l=8u    ng=42  $ 42 base units
xmc_f1_b   ib_f1  nb     df1b   vdd  sg13_hv_pmos w=84u   l=1u    ng=42  $ base cascode, always on
xmp_f1_0   df10   gp     vdd    vdd  sg13_hv_pmos w=1u    l=8u    ng=1   $ bit 0, 1 unit
xmc_f1_0   ib_f1  sw0    df10   vdd  sg13_hv_pmos w=2u    l=1u    ng=1   $ bit 0 switch and cascode
xmp_f1_1   df11   gp     vdd    vdd  sg13_hv_pmos w=2u    l=8u    ng=2   $ bit 1, 2 units
xmc_f1_1   ib_f1  sw1    df11   vdd  sg13_hv_pmos w=4u    l=1u    ng=2   $ bit 1 switch and cascode
xmp_f1_2   df12   gp     vdd    vdd  sg13_hv_pmos w=4u    l=8u    ng=4   $ bit 2, 4 units
xmc_f1_2   ib_f1  sw2    df12   vdd  sg13_hv_pmos w=8u    l=1u    ng=4   $ bit 2 switch and cascode
xmp_f1_3   df13   gp     vdd    vdd  sg13_hv_pmos w=8u    l=8u    ng=8   $ bit 3, 8 units
xmc_f1_3   ib_f1  sw3    df13   vdd  sg13_hv_pmos w=16u   l=1u    ng=8   $ bit 3 switch and cascode
xmp_f1_4   df14   gp     vdd    vdd  sg13_hv_pmos w=16u   l=8u    ng=16  $ bit 4, 16 units
xmc_f1_4   ib_f1  sw4    df14   vdd  sg13_hv_pmos w=32u   l=1u    ng=16  $ bit 4 switch and cascode
xmp_f1_5   df15   gp     vdd    vdd  sg13_hv_pmos w=32u   l=8u    ng=32  $ bit 5, 32 units
xmc_f1_5   ib_f1  sw5    df15   vdd  sg13_hv_pmos w=64u   l=1u    ng=32  $ bit 5 switch and cascode

* ------------------------------------------------------------------ ib_s1
xmp_s1_b   ds1b   gp     vdd    vdd  sg13_hv_pmos w=42u   l=8u    ng=42  $ 42 base units
xmc_s1_b   ib_s1  nb     ds1b   vdd  sg13_hv_pmos w=84u   l=1u    ng=42  $ base cascode, always on
xmp_s1_0   ds10   gp     vdd    vdd  sg13_hv_pmos w=1u    l=8u    ng=1   $ bit 0, 1 unit
xmc_s1_0   ib_s1  sw0    ds10   vdd  sg13_hv_pmos w=2u    l=1u    ng=1   $ bit 0 switch and cascode
xmp_s1_1   ds11   gp     vdd    vdd  sg13_hv_pmos w=2u    l=8u    ng=2   $ bit 1, 2 units
xmc_s1_1   ib_s1  sw1    ds11   vdd  sg13_hv_pmos w=4u    l=1u    ng=2   $ bit 1 switch and cascode
xmp_s1_2   ds12   gp     vdd    vdd  sg13_hv_pmos w=4u    l=8u    ng=4   $ bit 2, 4 units
xmc_s1_2   ib_s1  sw2    ds12   vdd  sg13_hv_pmos w=8u    l=1u    ng=4   $ bit 2 switch and cascode
xmp_s1_3   ds13   gp     vdd    vdd  sg13_hv_pmos w=8u    l=8u    ng=8   $ bit 3, 8 units
xmc_s1_3   ib_s1  sw3    ds13   vdd  sg13_hv_pmos w=16u   l=1u    ng=8   $ bit 3 switch and cascode
xmp_s1_4   ds14   gp     vdd    vdd  sg13_hv_pmos w=16u   l=8u    ng=16  $ bit 4, 16 units
xmc_s1_4   ib_s1  sw4    ds14   vdd  sg13_hv_pmos w=32u   l=1u    ng=16  $ bit 4 switch and cascode
xmp_s1_5   ds15   gp     vdd    vdd  sg13_hv_pmos w=32u   l=8u    ng=32  $ bit 5, 32 units
xmc_s1_5   ib_s1  sw5    ds15   vdd  sg13_hv_pmos w=64u   l=1u    ng=32  $ bit 5 switch and cascode

* ------------------------------------------------------------------ ib_f2
xmp_f2_b   df2b   gp     vdd    vdd  sg13_hv_pmos w=42u   l=8u    ng=42  $ 42 base units
xmc_f2_b   ib_f2  nb     df2b   vdd  sg13_hv_pmos w=84u   l=1u    ng=42  $ base cascode, always on
xmp_f2_0   df20   gp     vdd    vdd  sg13_hv_pmos w=1u    l=8u    ng=1   $ bit 0, 1 unit
xmc_f2_0   ib_f2  sw0    df20   vdd  sg13_hv_pmos w=2u    l=1u    ng=1   $ bit 0 switch and cascode
xmp_f2_1   df21   gp     vdd    vdd  sg13_hv_pmos w=2u    l=8u    ng=2   $ bit 1, 2 units
xmc_f2_1   ib_f2  sw1    df21   vdd  sg13_hv_pmos w=4u    l=1u    ng=2   $ bit 1 switch and cascode
xmp_f2_2   df22   gp     vdd    vdd  sg13_hv_pmos w=4u    l=8u    ng=4   $ bit 2, 4 units
xmc_f2_2   ib_f2  sw2    df22   vdd  sg13_hv_pmos w=8u    l=1u    ng=4   $ bit 2 switch and cascode
xmp_f2_3   df23   gp     vdd    vdd  sg13_hv_pmos w=8u    l=8u    ng=8   $ bit 3, 8 units
xmc_f2_3   ib_f2  sw3    df23   vdd  sg13_hv_pmos w=16u   l=1u    ng=8   $ bit 3 switch and cascode
xmp_f2_4   df24   gp     vdd    vdd  sg13_hv_pmos w=16u   l=8u    ng=16  $ bit 4, 16 units
xmc_f2_4   ib_f2  sw4    df24   vdd  sg13_hv_pmos w=32u   l=1u    ng=16  $ bit 4 switch and cascode
xmp_f2_5   df25   gp     vdd    vdd  sg13_hv_pmos w=32u   l=8u    ng=32  $ bit 5, 32 units
xmc_f2_5   ib_f2  sw5    df25   vdd  sg13_hv_pmos w=64u   l=1u    ng=32  $ bit 5 switch and cascode

* ------------------------------------------------------------------ ib_s2
xmp_s2_b   ds2b   gp     vdd    vdd  sg13_hv_pmos w=42u   l=8u    ng=42  $ 42 base units
xmc_s2_b   ib_s2  nb     ds2b   vdd  sg13_hv_pmos w=84u   l=1u    ng=42  $ base cascode, always on
xmp_s2_0   ds20   gp     vdd    vdd  sg13_hv_pmos w=1u    l=8u    ng=1   $ bit 0, 1 unit
xmc_s2_0   ib_s2  sw0    ds20   vdd  sg13_hv_pmos w=2u    l=1u    ng=1   $ bit 0 switch and cascode
xmp_s2_1   ds21   gp     vdd    vdd  sg13_hv_pmos w=2u    l=8u    ng=2   $ bit 1, 2 units
xmc_s2_1   ib_s2  sw1    ds21   vdd  sg13_hv_pmos w=4u    l=1u    ng=2   $ bit 1 switch and cascode
xmp_s2_2   ds22   gp     vdd    vdd  sg13_hv_pmos w=4u    l=8u    ng=4   $ bit 2, 4 units
xmc_s2_2   ib_s2  sw2    ds22   vdd  sg13_hv_pmos w=8u    l=1u    ng=4   $ bit 2 switch and cascode
xmp_s2_3   ds23   gp     vdd    vdd  sg13_hv_pmos w=8u    l=8u    ng=8   $ bit 3, 8 units
xmc_s2_3   ib_s2  sw3    ds23   vdd  sg13_hv_pmos w=16u   l=1u    ng=8   $ bit 3 switch and cascode
xmp_s2_4   ds24   gp     vdd    vdd  sg13_hv_pmos w=16u   l=8u    ng=16  $ bit 4, 16 units
xmc_s2_4   ib_s2  sw4    ds24   vdd  sg13_hv_pmos w=32u   l=1u    ng=16  $ bit 4 switch and cascode
xmp_s2_5   ds25   gp     vdd    vdd  sg13_hv_pmos w=32u   l=8u    ng=32  $ bit 5, 32 units
xmc_s2_5   ib_s2  sw5    ds25   vdd  sg13_hv_pmos w=64u   l=1u    ng=32  $ bit 5 switch and cascode

* ------------------------------------------------------------------ buffer bias
xmp_buf1   dbuf1  gp     vdd    vdd  sg13_hv_pmos w=5u    l=8u    ng=5   $ 5 units, 2.5 uA, same L as the master
xmc_buf1   ibuf1  nb     dbuf1  vdd  sg13_hv_pmos w=10u   l=1u    ng=5   $ cascode
xmp_buf2   dbuf2  gp     vdd    vdd  sg13_hv_pmos w=5u    l=8u    ng=5   $ 5 units, 2.5 uA
xmc_buf2   ibuf2  nb     dbuf2  vdd  sg13_hv_pmos w=10u   l=1u    ng=5   $ cascode
xmp_buf3   dbuf3  gp     vdd    vdd  sg13_hv_pmos w=5u    l=8u    ng=5   $ 5 units, 2.5 uA
xmc_buf3   ibuf3  nb     dbuf3  vdd  sg13_hv_pmos w=10u   l=1u    ng=5   $ cascode

* ------------------------------------------------------------------ ia
* No cascode fits with the pin at 2.65 V, so the IA units are wide (2u/4u) for Vdsat near 0.18 V.
xmp_iaref  ga_diode ga_diode vdd vdd sg13_hv_pmos w=40u l=4u    ng=20  $ 20 units, 10 uA slews the IA gates within the settling budget
xr_ga      ga_diode ga   vss   rppd         w=0.5u l=9.46u   $ 5 kOhm, with the IA gates (about 7 pF)
xc_ga      ga     vdd    cap_cmim w=25.82u l=25.82u  $ 1 pF to vdd
xmp_ia1    ia1    ga     vdd    vdd  sg13_hv_pmos w=96u   l=4u    ng=48  $ 48 units (24 uA) centre the tuning span at tt
xmp_ia2    ia2    ga     vdd    vdd  sg13_hv_pmos w=96u   l=4u    ng=48  $ 48 units (24 uA) centre the tuning span at tt
xmp_ia3    ia3    ga     vdd    vdd  sg13_hv_pmos w=96u   l=4u    ng=48  $ 48 units (24 uA) centre the tuning span at tt
xmp_ia4    ia4    ga     vdd    vdd  sg13_hv_pmos w=96u   l=4u    ng=48  $ 48 units (24 uA) centre the tuning span at tt

.ends trim_dac
