# Start-up: the IA inputs of the squarers come up last

After the 1 µs supply ramp of the transient testbench, lp stays near 0 V for about 0.5 µs and reaches its settled swing 0.55 to 0.68 µs after the ramp ends. The start-up time below is the figure startup_us of the transient bench (lp reaching the bottom of its first settled swing, counted from the start of the ramp), from `signoff sim signoff/donquad.toml transient --corner CORNER` at each corner.

| Corner | startup_us | lp gain, lowest window (dB) |
|---|---|---|
| tt | 1.615 | -1.56 |
| slow_cold | 1.605 | -1.57 |
| slow_hot | 1.681 | -1.64 |
| fast_cold | 1.545 | -1.48 |

To find the last bias node, the deck that the bench writes was copied and run by hand with `ngspice -b` at the four corners, saving the DAC, squarer, transconductor and filter nodes for the first 5 µs (the copy is not kept). The nodes come up in this order at tt (time of 90 % of the settled level):

| Node | 90 % at |
|---|---|
| DAC gates gp and ga, buffer bias ibuf1 | 0.7 to 1.05 µs |
| squarer input ib (ib_f1) | 1.24 µs |
| squarer IA input (ia1) and level-shift node nb | 1.46 µs |
| squarer output isq_f | 1.47 µs |
| bp_core, lp_core, lp | 1.51, 1.61, 1.61 µs |

The IA input of each squarer is the last bias node at every corner (1.41 µs at fast_cold to 1.51 µs at slow_hot). It carries the gates of the five loop devices MB1, M1, MC3, M1R and MC3R, about 3,300 µm² of gate, so the 24 µA from the DAC slews it to about 2 V in roughly 0.4 µs after the DAC mirrors have settled. The squarer output cannot rise before its level shift is biased, so isq follows within 20 ns, then the transconductor tails, the integrating nodes and the buffers.

No change was made. A start-up of 0.7 µs after the ramp is short against any trim or calibration sequence, and the slew is set by the large loop devices that hold the pedestal mismatch down. A faster start-up would need a temporary boost current on the IA inputs.

## Second cut

The second cut put about 13,500 µm² of gate on each IA input, four times the
area on the DAC's IB units, and RC filters on the DAC's and the buffers' bias
gates. Start-up is correspondingly slower. The transient bench of the CI run
of commit c9a41cc gives the figures below.

| Corner | startup_us | lp gain, lowest window (dB) |
|---|---|---|
| tt | 3.128 | -1.59 |
| slow_cold | 3.138 | -1.58 |
| slow_hot | 3.340 | -1.65 |
| fast_cold | 2.910 | -1.53 |

lp thus settles 1.9 to 2.3 µs after the ramp ends, within the 3 µs bias
budget of the second cut and well before the bench's first window at 6 µs.
The same slew sets the wake-up from power-down (3.5 to 4.1 µs).
