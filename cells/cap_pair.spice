* ------------------------------------------------------------------
* cap_pair.spice  both integrating capacitor banks in one array
* ------------------------------------------------------------------

.subckt cap_pair vdd vss top1 top2 range released

* ---------------------------------------------------------------- capacitors
* Both banks of cells/cap_bank.spice, each part split into two equal units,
* so that the fixed and switched units of C1 and C2 share one centroid in
* the drawn array. Every unit and every device here must equal its
* counterpart in cells/cap_bank.spice. A MIM's top plate comes first, and
* the switched units turn it to the switch, because the Metal5 bottom plate
* carries far more capacitance to the substrate.
Xfixed1a  top1    vss     cap_cmim w=35.50u l=35.50u  $ 1.89 pF, half of the fixed part; sets the tuning span at tt with the drawn parasitics
Xfixed1b  top1    vss     cap_cmim w=35.50u l=35.50u
Xswmain1a bottom1 top1    cap_cmim w=38.20u l=38.20u  $ 2.16 pF, half of the switched part
Xswmain1b bottom1 top1    cap_cmim w=38.20u l=38.20u
Xfixed2a  top2    vss     cap_cmim w=35.50u l=35.50u
Xfixed2b  top2    vss     cap_cmim w=35.50u l=35.50u
Xswmain2a bottom2 top2    cap_cmim w=38.20u l=38.20u
Xswmain2b bottom2 top2    cap_cmim w=38.20u l=38.20u

* ---------------------------------------------------------------- range gates
* The switch is closed unless range is high and the hold has released.
Xnandn1_1 gate1   range    series1 vss sg13_hv_nmos w=2u l=0.45u ng=1
Xnandn2_1 series1 released vss     vss sg13_hv_nmos w=2u l=0.45u ng=1
Xnandp1_1 gate1   range    vdd     vdd sg13_hv_pmos w=2u l=0.45u ng=1
Xnandp2_1 gate1   released vdd     vdd sg13_hv_pmos w=2u l=0.45u ng=1
Xnandn1_2 gate2   range    series2 vss sg13_hv_nmos w=2u l=0.45u ng=1
Xnandn2_2 series2 released vss     vss sg13_hv_nmos w=2u l=0.45u ng=1
Xnandp1_2 gate2   range    vdd     vdd sg13_hv_pmos w=2u l=0.45u ng=1
Xnandp2_2 gate2   released vdd     vdd sg13_hv_pmos w=2u l=0.45u ng=1

* ---------------------------------------------------------------- switches and leakers
Xswitch1  bottom1 gate1 vss vss sg13_hv_nmos w=14u l=0.45u ng=4
Xswitch2  bottom2 gate2 vss vss sg13_hv_nmos w=14u l=0.45u ng=4
Xleak1a   bottom1 leak1a  vss rhigh w=0.5u l=250u
Xleak1b   leak1a  leak1b  vss rhigh w=0.5u l=250u
Xleak1c   leak1b  leak1c  vss rhigh w=0.5u l=250u
Xleak1d   leak1c  vss     vss rhigh w=0.5u l=250u
Xleak2a   bottom2 leak2a  vss rhigh w=0.5u l=250u
Xleak2b   leak2a  leak2b  vss rhigh w=0.5u l=250u
Xleak2c   leak2b  leak2c  vss rhigh w=0.5u l=250u
Xleak2d   leak2c  vss     vss rhigh w=0.5u l=250u

.ends cap_pair
