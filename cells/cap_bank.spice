* ------------------------------------------------------------------
* cap_bank.spice  two-range integrating capacitor with bottom-plate switch
* ------------------------------------------------------------------

.subckt cap_bank vdd vss top range released

* ---------------------------------------------------------------- capacitors
* The switched part is the fixed unit plus a trim unit, so the node
* capacitance halves in the high range. The trim unit covers the outside
* parasitic at top and the lift of fo by the transconductors' excess phase,
* and is set by the range ratio at tt.
Xfixed  top    vss    cap_cmim w=50.84u l=50.84u  $ 3.88 pF, under the 5625 um2 MIM.g limit
Xswmain top    bottom cap_cmim w=50.84u l=50.84u  $ 3.88 pF, same unit as Xfixed for matching
Xswtrim top    bottom cap_cmim w=18.91u l=18.91u  $ 0.54 pF, set by the range ratio at tt with the extracted VDTA

* ---------------------------------------------------------------- range gate
* The switch is closed unless range is high and the hold has released.
Xnandn1 gate   range    series vss sg13_hv_nmos w=2u l=0.45u ng=1  $ two in series pull down like the 1u inverter
Xnandn2 series released vss    vss sg13_hv_nmos w=2u l=0.45u ng=1  $ same as Xnandn1
Xnandp1 gate   range    vdd    vdd sg13_hv_pmos w=2u l=0.45u ng=1  $ either PMOS alone pulls up like the inverter
Xnandp2 gate   released vdd    vdd sg13_hv_pmos w=2u l=0.45u ng=1  $ same as Xnandp1

* ---------------------------------------------------------------- switch and leaker
Xswitch bottom gate   vss vss sg13_hv_nmos w=36u  l=0.45u ng=6  $ Ron 34 Ohm at slow_cold, scaled with the capacitors
* The leaker is a kit resistor because a MOS channel of 2 MOhm with its
* gate at vdd loads the bottom plate with about 140 fF of gate capacitance.
Xleak   bottom vss    vss rhigh        w=0.5u l=1000u       $ above 2 MOhm with bcs passives at 85 C, 47 fF of end capacitance

.ends cap_bank
