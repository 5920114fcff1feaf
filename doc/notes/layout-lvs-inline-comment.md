# Layout: LVS read an inline comment as nets

The first `signoff run signoff/vdta.toml --only drc,lvs` on the whole VDTA stopped with "the schematic of vdta has no .subckt tt, which vdta uses". The termination devices in cells/vdta.spice carried their reasons after a bare asterisk (`ng=1 * about 10 uA of stack current at tt`). ngspice accepted these lines, as the filter benches show, but the LVS reader of the schematic took the words as further nodes and the last one as the subcircuit name.

The comments were moved behind `$`, as in cells/gm_cell.spice, and LVS then matched 76 devices and 12 ports. The device lines themselves did not change. The dummy diode pair in cells/donquad.spice uses the same bare asterisk and will fail in the same way if that level is ever compared in LVS.
