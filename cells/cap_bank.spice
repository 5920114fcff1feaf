* ------------------------------------------------------------------
* cap_bank.spice  two-range integrating capacitor with bottom-plate switch
* ------------------------------------------------------------------

.subckt cap_bank vdd vss top range

* ---------------------------------------------------------------- capacitors
* The switched part is the fixed unit plus a trim unit, so the node
* capacitance halves in the high range. The trim unit covers the outside
* parasitic at top and the lift of fo by the transconductors' excess phase,
* and is set by the range ratio at tt.
Xfixed  top    vss    cap_cmim w=50.84u l=50.84u  $ 3.88 pF, under the 5625 um2 MIM.g limit
Xswmain top    bottom cap_cmim w=50.84u l=50.84u  $ 3.88 pF, same unit as Xfixed for matching
Xswtrim top    bottom cap_cmim w=18.91u l=18.91u  $ 0.54 pF, set by the range ratio at tt with the extracted VDTA

* ---------------------------------------------------------------- range inverter
Xinvn   gate   range  vss vss sg13_hv_nmos w=1u   l=0.45u ng=1  $ drives about 40 fF of switch gate
Xinvp   gate   range  vdd vdd sg13_hv_pmos w=2u   l=0.45u ng=1  $ twice Xinvn for a balanced edge

* ---------------------------------------------------------------- switch and leaker
Xswitch bottom gate   vss vss sg13_hv_nmos w=36u  l=0.45u ng=6  $ Ron 34 Ohm at slow_cold, scaled with the capacitors
* The leaker is a kit resistor because a MOS channel of 2 MOhm with its
* gate at vdd loads the bottom plate with about 140 fF of gate capacitance.
Xleak   bottom vss    vss rhigh        w=0.5u l=1000u       $ above 2 MOhm with bcs passives at 85 C, 47 fF of end capacitance

.ends cap_bank
