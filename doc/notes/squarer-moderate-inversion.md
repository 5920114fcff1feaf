# Squarer: moderate inversion gain error

After the body term was removed, ISQ was still 16 % high at code 0 and 11 % high at the top code (the exploratory copy of the squarer testbench, benches/blocks/squarer.spice, and a deck of the bare loop core, both run by hand with `ngspice -b` at tt and not kept). At W/L = 2.75 and 22.5 uA the hv NMOS is at an inversion coefficient of a few tens, where the loop squares with a larger coefficient than IB^2/(8*IA). Halving W/L lowered the error to 11 % but lifted VB too far for 3.0 V.

The replica loop and MPQ were scaled to 9 of the 10 fingers of the main devices, so the output carries 0.9 times the main excess. Scaling by width at an equal finger count moved the code 0 error by a further 6 %, so finger counts set the ratio. MB2, M2 and M3 were made 2 % narrower than MB1 and M1, which adds a small term linear in IB and flattens the error over the code range. The result at tt is -1.3 % to +0.3 % from 21 to 52.5 uA. The correction tracks temperature only roughly, so slow_hot reads -3.3 % and fast_cold +3.7 %.

While trying the scaling, a subcircuit parameter named `m` was taken by ngspice as the instance multiplier and the sweep showed no change. The parameter was renamed.
