# Range hold: the drawn cell

The range hold is drawn by layout/range_hold.tcl with the device column, trunks and passives of layout/column.tcl, which the output buffers use as well. Its configuration signoff/range_hold.toml is of kind analog at tt, slow_cold and fast_cold.

## 1 Arrangement

The two 400 µm rhigh tails stand on the left, each as four 100 µm segments in series, joined on Metal2 at alternate ends so that both ends of a tail come out at the top. The integrating capacitor xc_settled and the two start-up capacitors lie above the tails. Vertical Metal4 trunks, one for each net, separate them from a single column of devices, which holds from the bottom up:

1. the tail switches and the kill inverter,
2. the latch (xm_pd_out, xm_set, the keepers, the output stage and xm_arm),
3. the two comparator mirrors, each diode beside its mirror device (dio_bp, mir_bp, mir_lp, dio_lp),
4. the PMOS of the vdd well (tail switches, kill inverter, keeper and output stage),
5. the two comparators, each in its own well tied to its tail, with the node device between its two reference units (ref_bp1, xm_bp, ref_bp2, then the same for lp).

Every device has its own tap row below it. Wells of different nets are kept more than 1.8 µm apart (NW.b1).

The cell is 46.7 µm by 158.8 µm (lower left corner at 1.05, 4.39 in the cell's own frame). Every port is on Metal4 at the top edge, at the x listed below, 0.5 µm inside the edge.

| Port | vdd | vss | vcm | bp | lp | pd | released |
|---|---|---|---|---|---|---|---|
| x (µm) | 23.0 | 23.8 | 35.8 | 34.2 | 35.0 | 24.6 | 33.4 |

## 2 Row

The deck benches/blocks/range_hold.spice raises the supply in 1 µs and bp and lp from 0 V to vcm (1.65 V) between 1 µs and 2 µs, and prints the time from their arrival at vcm to released crossing half the supply. The row release_delay allows 2 µs, because the range_change bench's schedule needs the release within about 5 µs of the ramp and the nodes settle about 3 µs after it.

## 3 Failures met

### 3.1 DRC

xm_tail_rel is a 1 µm PMOS with both of its diffusions on rails, and the upper rail at 0.15 µm above the centre came within 0.19 µm of the gate stack on Metal3 (M3.b). The rails were moved to 0.13 µm above and 0.61 µm below the centre, and the Metal2 strips of 1 µm devices were lengthened to 0.8 µm each side to reach the lower one.

### 3.2 A planted fault inside the drawn hold

A fault inside the hold was tried so that the planted bypass would patch the layout script and the schematic together. The first version put the gates of the output stage on vss, and LVS of the faulted copy found top shorted to vss. The gate stub of xm_out_p, now running to the vss trunk, lay at the same height (about 106 µm) as the stub from the tail's top end and overlapped it between the two trunks. Stubs from the column and from the passives may share a height only where their trunk spans do not overlap, which holds in the drawn cell.

The second version put the gate of xm_set on vdd. It matched in LVS, but the hold then released 0.52 µs after the ramp and 0.01 µs after pd fell, before bp and lp had risen. The range_change bench times its range changes from released, so each change came while the plates were still near vss, and at tt range_change_departure read 22.1 mV (met) while only the recovery row failed (2.2 µs). Any fault inside the hold moves released in the same way. The planted bypass therefore stays at the banks' hold input in the top level. With it applied to cells/donquad.spice in a copy of commit b46ff94, before the top level was drawn, range_change_departure read 842 mV at tt on the drawn blocks. Now that the top level is drawn, the patch ties the banks' released input to vdd in layout/donquad.tcl and cells/donquad.spice together, and its build draws the top level and writes its netlist again.

### 3.3 Window wider than planned

A version of the deck that stopped both nodes 100 mV below vcm, twice the window that the comparators were sized for, released the hold on the extracted block at tt and fast_cold, and on the schematic at fast_cold. slow_cold held on both. At fast_cold on the schematic, settled reached 0.73 V 1 µs after the nodes stopped and released rose at 3.03 µs. Each tail carries about 1.1 µA there with the pair's source near 2.36 V, so the pairs are not in weak inversion and the vcm side keeps the larger share well beyond nUT ln 6 below vcm. That row was dropped, since it is a property of the circuit and not of the layout. The delay after a clean arrival is also shorter than the 1 µs that the comparators were sized for at tt and fast_cold (table below).

## 4 Results

The block was checked with `signoff run signoff/range_hold.toml` on commit de0421d, which passed with DRC clean, LVS matched and every row met. The schematic figures are from `signoff sim signoff/range_hold.toml range_hold_block --corner tt,slow_cold,fast_cold --schematic` on the same commit.

| Figure | tt | slow_cold | fast_cold |
|---|---|---|---|
| release delay, extracted (µs) | 0.37 | 1.05 | 0.22 |
| release delay, schematic (µs) | 0.31 | 0.92 | 0.18 |

Magic extracts 360 fF of wiring, and the extra capacitance on settled lengthens the delay by 10 to 20 %.

The filter benches below were run with the drawn range hold and buffers, with `signoff sim signoff/donquad.toml BENCH --corner CORNER --samples 0` on commit a1cb35a.

| Bench | Corner | Figure |
|---|---|---|
| range_change | tt | release 3.51 µs after the ramp and 2.56 µs after pd, departure 14.2 mV, recovery 0.18 µs |
| range_change | slow_cold | release 4.26 µs after the ramp and 3.48 µs after pd, departure 13.3 mV, recovery 0.18 µs |
| power_down | slow_cold | 0.091 µA in power-down, wake-up 4.04 µs |
