* ------------------------------------------------------------------
* cap_bank.spice  two-range integrating capacitor with bottom-plate switch
* ------------------------------------------------------------------

.subckt cap_bank vdd vss top range released

* ---------------------------------------------------------------- capacitors
* The switched part is larger than the fixed part by the trim, so the
* node capacitance halves in the high range. The trim covers the outside
* parasitic at top and the lift of fo by the transconductors' excess
* phase, and is set by the range ratio at tt. Each part is two equal
* units, as drawn in the array of cells/cap_pair.spice, which places both
* banks and must keep the same units and devices. The switched units turn
* their top plate (first terminal) to the switch, because the Metal5
* bottom plate carries far more capacitance to the substrate.
Xfixeda  top    vss    cap_cmim w=35.50u l=35.50u  $ 1.89 pF, under the 5625 um2 MIM.g limit
Xfixedb  top    vss    cap_cmim w=35.50u l=35.50u
Xswa     bottom top    cap_cmim w=38.20u l=38.20u  $ 2.16 pF, the fixed unit and half the trim, set by the range ratio at tt
Xswb     bottom top    cap_cmim w=38.20u l=38.20u

* ---------------------------------------------------------------- range gate
* The switch is closed unless range is high and the hold has released.
Xnandn1 gate   range    series vss sg13_hv_nmos w=2u l=0.45u ng=1  $ two in series pull down like the 1u inverter
Xnandn2 series released vss    vss sg13_hv_nmos w=2u l=0.45u ng=1  $ same as Xnandn1
Xnandp1 gate   range    vdd    vdd sg13_hv_pmos w=2u l=0.45u ng=1  $ either PMOS alone pulls up like the inverter
Xnandp2 gate   released vdd    vdd sg13_hv_pmos w=2u l=0.45u ng=1  $ same as Xnandp1

* ---------------------------------------------------------------- switch and leaker
Xswitch bottom gate   vss vss sg13_hv_nmos w=14u  l=0.45u ng=4  $ Ron 88 Ohm at slow_cold, under the 100 Ohm budget
* The leaker is a kit resistor because a MOS channel of 2 MOhm with its
* gate at vdd loads the bottom plate with about 140 fF of gate capacitance.
* It is drawn as four resistors in series, because the kit's model puts
* half the body capacitance of each resistor at its ends, and one 1000u
* body would load the bottom plate with 47 fF where the distributed line
* loads it with about 32 fF at 1 MHz.
Xleaka  bottom leaka  vss rhigh w=0.5u l=250u  $ 1000u in all, above 2 MOhm with bcs passives at 85 C
Xleakb  leaka  leakb  vss rhigh w=0.5u l=250u
Xleakc  leakb  leakc  vss rhigh w=0.5u l=250u
Xleakd  leakc  vss    vss rhigh w=0.5u l=250u

.ends cap_bank
