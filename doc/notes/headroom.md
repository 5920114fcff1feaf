# Headroom at slow_cold and slow_hot

The listing below was made by
`signoff sim signoff/donquad.toml headroom --corner slow_cold`, which writes it
to headroom.md in the run folder. It runs on the schematic (ss, 3.0 V, -40 C,
passives wcs) an operating point of the whole filter, low range, at codes 0
and 63 with in held at 1.60 V and at 1.70 V, and reads Vds and Vdsat of every
one of the 253 MOS devices from the PSP model. Switches, inverters and devices
that carry no current are left out of the ranking. The five smallest margins
of each setting are shown.

| code | in (V) | device | Id (uA) | Vds - Vdsat (mV) |
|---|---|---|---|---|
| 0 | 1.60 | xdac.xmn_ib | 9.9 | 191 |
| 0 | 1.60 | xvdta1.xsquare_f.xm1 | 15.0 | 304 |
| 0 | 1.60 | xvdta1.xsquare_s.xm1 | 15.0 | 304 |
| 0 | 1.60 | xvdta2.xsquare_f.xm1 | 15.0 | 304 |
| 0 | 1.60 | xvdta2.xsquare_s.xm1 | 15.0 | 304 |
| 0 | 1.70 | xdac.xmn_ib | 9.9 | 191 |
| 0 | 1.70 | xvdta1.xsquare_f.xm1 | 15.0 | 304 |
| 0 | 1.70 | xvdta1.xsquare_s.xm1 | 15.0 | 304 |
| 0 | 1.70 | xvdta2.xsquare_f.xm1 | 15.0 | 304 |
| 0 | 1.70 | xvdta2.xsquare_s.xm1 | 15.0 | 304 |
| 63 | 1.60 | xdac.xmn_ib | 9.9 | 191 |
| 63 | 1.60 | xvdta1.xsquare_f.xm1 | 6.1 | 196 |
| 63 | 1.60 | xvdta1.xsquare_s.xm1 | 6.1 | 196 |
| 63 | 1.60 | xvdta2.xsquare_f.xm1 | 6.1 | 196 |
| 63 | 1.60 | xvdta2.xsquare_s.xm1 | 6.1 | 196 |
| 63 | 1.70 | xdac.xmn_ib | 9.9 | 191 |
| 63 | 1.70 | xvdta1.xsquare_f.xm1 | 6.1 | 196 |
| 63 | 1.70 | xvdta1.xsquare_s.xm1 | 6.1 | 196 |
| 63 | 1.70 | xvdta2.xsquare_f.xm1 | 6.1 | 196 |
| 63 | 1.70 | xvdta2.xsquare_s.xm1 | 6.1 | 196 |

The lowest margin over all settings is 191 mV (xdac.xmn_ib).

Every saturated device keeps more than the 100 mV that the headroom budget asks for. The
smallest margin is the IB branch of the DAC's NMOS input mirror, whose drain
sits one cascoded PMOS diode below vdd. The transconductor tail units
keep 252 mV or more at code 63 with in at 1.60 V (read from the same tables),
which is more than the operating-point budget estimated for this corner.

## Second cut, at slow_cold and slow_hot

After the transconductor loads and mirrors were lengthened, the currents and
capacitors scaled by 1.5 and the power-down switches added, the listing was
made again with `signoff sim signoff/donquad.toml headroom --corner
slow_cold,slow_hot --schematic` with the circuits of commit 8d6aa8d, on the schematic of every block and 322 MOS
devices, before the VDTA was drawn again. The five smallest margins of each
setting at slow_hot are shown below. No transconductor device is among them at
either corner. The smallest margin is 148 mV at slow_cold (xdac.xmn_ib at every
setting) and 130 mV at slow_hot (each squarer's M1 at code 63).

| code | in (V) | device | Id (uA) | Vds - Vdsat (mV) |
|---|---|---|---|---|
| 0 | 1.60 | xbuf_bp.xm_pcopy | 5.1 | 167 |
| 0 | 1.60 | xbuf_hp.xm_pcopy | 5.1 | 167 |
| 0 | 1.60 | xbuf_lp.xm_pcopy | 5.1 | 167 |
| 0 | 1.60 | xdac.xmn_ib | 19.9 | 193 |
| 0 | 1.60 | xbuf_lp.xm_sink | 195.6 | 272 |
| 0 | 1.70 | xbuf_bp.xm_pcopy | 5.1 | 167 |
| 0 | 1.70 | xbuf_hp.xm_pcopy | 5.1 | 167 |
| 0 | 1.70 | xbuf_lp.xm_pcopy | 5.1 | 167 |
| 0 | 1.70 | xdac.xmn_ib | 19.9 | 193 |
| 0 | 1.70 | xvdta1.xsquare_f.xm1 | 15.0 | 274 |
| 63 | 1.60 | xvdta1.xsquare_f.xm1 | 5.8 | 130 |
| 63 | 1.60 | xvdta1.xsquare_s.xm1 | 5.8 | 130 |
| 63 | 1.60 | xvdta2.xsquare_f.xm1 | 5.8 | 130 |
| 63 | 1.60 | xvdta2.xsquare_s.xm1 | 5.8 | 130 |
| 63 | 1.60 | xbuf_bp.xm_pcopy | 5.1 | 167 |
| 63 | 1.70 | xvdta1.xsquare_f.xm1 | 5.8 | 130 |
| 63 | 1.70 | xvdta1.xsquare_s.xm1 | 5.8 | 130 |
| 63 | 1.70 | xvdta2.xsquare_f.xm1 | 5.8 | 130 |
| 63 | 1.70 | xvdta2.xsquare_s.xm1 | 5.8 | 130 |
| 63 | 1.70 | xbuf_bp.xm_pcopy | 5.1 | 167 |
