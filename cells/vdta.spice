* ----------------------------------------------------------------------
* vdta.spice  linearly tunable VDTA, two squarers and two transconductors
* ----------------------------------------------------------------------
.subckt vdta vdd vss p n z xp xn vcm ibf ibs iaf ias pd

* tail squarers
xsquare_f vdd vss ibf iaf isq_f pd pdb squarer
xsquare_s vdd vss ibs ias isq_s pd pdb squarer

* input stage, p and n to z
xgm_f vdd vss p n z zc isq_f pdb gm_cell

* second stage, z to x+ and x-
xgm_s vdd vss z vcm xp xn isq_s pdb gm_cell

* complementary output termination
* A diode pair holds zc near mid-supply, so the unused branch stays in
* saturation and loads the pair exactly as the used branch does.
xterm_n  zc   zc vss  vss sg13_hv_nmos w=2u l=4u    ng=1 $ about 10 uA of stack current at tt
xterm_p  zc   zc term vdd sg13_hv_pmos w=6u l=4u    ng=1 $ 3x the NMOS width for a middle near 1.65 V
xterm_pd term pd vdd  vdd sg13_hv_pmos w=2u l=0.45u ng=1 $ opens the stack in power-down, 0.1 V drop at 10 uA

* power-down inverter for the switches of the squarers and transconductors
xpdb_n   pdb  pd vss  vss sg13_hv_nmos w=1u l=0.45u ng=1 $ drives about 10 fF of switch gates
xpdb_p   pdb  pd vdd  vdd sg13_hv_pmos w=2u l=0.45u ng=1 $ twice xpdb_n for a balanced edge
.ends vdta
