* buffers bench: gain and pole into 2 pF of the three drawn output buffers
* ------------------------------------------------------------------
* buffers.spice  drawn output buffers, gain and pole into 2 pF
* ------------------------------------------------------------------

.option method=gear reltol=1e-4

* ------------------------------------------------------------------ devices under test
* ibias stands in for the DAC leg of each buffer.
vvdd      vdd       0         dc {vdd}
vpd       pd        0         0

ibias_lp  vdd       ibias_lp  2.5u
vin_lp    in_lp     0         dc 1.65 ac 1
xbuf_lp   vdd 0 in_lp out_lp ibias_lp pd sf_buffer_lp
cload_lp  out_lp    0         2p

ibias_bp  vdd       ibias_bp  2.5u
vin_bp    in_bp     0         dc 1.65 ac 1
xbuf_bp   vdd 0 in_bp out_bp ibias_bp pd sf_buffer_bp
cload_bp  out_bp    0         2p

ibias_hp  vdd       ibias_hp  2.5u
vin_hp    in_hp     0         dc 1.65 ac 1
xbuf_hp   vdd 0 in_hp out_hp ibias_hp pd sf_buffer_hp
cload_hp  out_hp    0         2p

.control
ac dec 50 100k 10g
foreach name lp bp hp
  let g = vdb(out_{$name})
  let g0 = g[0]
  echo "gain_{$name}_db = $&g0"
  let g3 = g0 - 3
  meas ac pole_{$name} when vdb(out_{$name})=g3
  let x = pole_{$name}/1e6
  echo "pole_{$name}_mhz = $&x"
end
.endc
.end
