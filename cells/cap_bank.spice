* ------------------------------------------------------------------
* cap_bank.spice  two-range integrating capacitor with bottom-plate switch
* ------------------------------------------------------------------

.subckt cap_bank vdd vss top range

* ---------------------------------------------------------------- capacitors
* The switched part is the fixed unit plus a trim unit, so the node
* capacitance halves in the high range. The trim unit covers the outside
* parasitic at top and the lift of fo by the transconductors' excess phase,
* and is set by the range ratio at tt.
Xfixed  top    vss    cap_cmim w=42.10u l=42.10u  $ 2.66 pF, well under the 5625 um2 MIM.g limit
Xswmain top    bottom cap_cmim w=42.10u l=42.10u  $ 2.66 pF, same unit as Xfixed for matching
Xswtrim top    bottom cap_cmim w=16.30u l=16.30u  $ 0.40 pF, set by the range ratio at tt with the extracted VDTA

* ---------------------------------------------------------------- range inverter
Xinvn   gate   range  vss vss sg13_hv_nmos w=1u   l=0.45u ng=1  $ drives about 40 fF of switch gate
Xinvp   gate   range  vdd vdd sg13_hv_pmos w=2u   l=0.45u ng=1  $ twice Xinvn for a balanced edge

* ---------------------------------------------------------------- switch and leaker
Xswitch bottom gate   vss vss sg13_hv_nmos w=24u  l=0.45u ng=4  $ Ron 51 Ohm at slow_cold, 80 Ohm at slow_hot
* The leaker is a kit resistor because a MOS channel of 2 MOhm with its
* gate at vdd loads the bottom plate with about 140 fF of gate capacitance.
Xleak   bottom vss    vss rhigh        w=0.5u l=1000u       $ above 2 MOhm with bcs passives at 85 C, 47 fF of end capacitance

.ends cap_bank
