* Test input: a wiring netlist with a piece of wire that no label names.
C0 hp_core sub 23.0f
C1 a_120_44# vss 2.0f
