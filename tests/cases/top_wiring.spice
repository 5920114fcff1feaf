* Test input: a top level with its own wiring capacitors, in the form that
* layout/top_netlist.py writes.
.subckt vdta vdd vss p n z xp xn vcm ibf ibs iaf ias pd
cwire0 p vss 1f
.ends vdta
.subckt donquad vdd vss iref vcm in lp bp hp code0 code1 code2 code3 code4 code5 range pd
cwire0 in vss 30f
cwire1 hp_core vss 0.05p
cwire2 hp_core lp_core 2f
cwire3 bp_core vss 80f
cwire4 lp_core vss 70f
cwire5 vcm lp_core 10f
.ends donquad
