# Squarer: where the replica sinks its current

The planned replica cannot sink straight from isq with its drains at the main loop drain level. The load diode holds isq at 0.8 to 1.2 V, while M1R needs its drain at about VB - Vt + 0.1 V (1.3 V at tt), and an NMOS cascode can only put its source below isq.

A first alternative let MPQ copy the replica sum into the main PMOS node and left a small diode there to carry ISQ alone. In the same exploratory copy of the squarer testbench (benches/blocks/squarer.spice on a copy of the cell, run by hand with `ngspice -b` at tt) V(p) fell to 1.2 V at the top code, so M1 ran out of saturation, and at IB = 0 the p and replica drain levels differed by 0.47 V, which gave 146 nA at isq.

The built version copies the main sum with MPQ into node q, where the replica sinks its share, and the PMOS cascode MPK passes the difference to isq. A two-diode bias (MPB1, MPB2, fed by MNB from nb) puts its gate near V(p) minus one Vsg, so V(q) follows V(p). With MPB1 at 8 um the IB = 0 output went from 60 nA to 35 nA at tt. MPQ with the replica still costs the full 2*IA + ISQ a second time, so the block draws 120 uA at the top code.
