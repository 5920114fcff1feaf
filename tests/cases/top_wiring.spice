* Test input: a top level with its own wiring capacitors, in the form that
* layout/top_netlist.py writes.
.subckt vdta vdd vss p n z xp xn vcm ibf ibs iaf ias pd
cwire0 p vss 1e-15
.ends vdta
.subckt donquad vdd vss iref vcm in lp bp hp code0 code1 code2 code3 code4 code5 range pd
cwire0 in vss 3e-14
cwire1 hp_core vss 5e-14
cwire2 hp_core lp_core 2e-15
cwire3 bp_core vss 8e-14
cwire4 lp_core vss 7e-14
cwire5 vcm lp_core 1e-14
.ends donquad
