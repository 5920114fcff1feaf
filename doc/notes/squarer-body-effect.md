# Squarer: body effect in the translinear loop

With the bulk of MB1 and M1 at vss, the loop error was far beyond the 2 % target. An exploratory copy of the squarer testbench (benches/blocks/squarer.spice on a copy of the cell with the M2 to M1 width ratio as a parameter, run by hand with `ngspice -b` at tt; neither copy is kept) gave ISQ errors from -63 % to +33 % at code 0 as the M2 to M1 width ratio went from 1.0 to 1.8. The ratio that was best at tt still left -11 % at slow_hot and +2 % at slow_cold.

The cancellation only holds at IB = 0, where V(ib) equals V(nb). A source at 0.9 V raises Vgs of an hv NMOS by 0.25 V at 22.5 uA, so each 10 mV rise of V(ib) costs about 2.5 mV of loop voltage. At code 0 this moves the 45 uA sum by more than the 2.45 uA signal. Wider M2 and MB2 only correct it to first order, and the slope factor drifts with temperature.

MB1, M1, MC3, M1R and MC3R were moved into isolated p-wells (isolbox) with bulk tied to source. The loop then contains no body term. The layout must provide five separate isolated wells with the nBuLay ring at vdd. The isolbox junction is not in the netlist, because the block header does not load `cornerDIO.lib`.
