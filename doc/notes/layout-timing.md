# Layout: simulation time of the filter with the extracted VDTA

Magic extracts every finger of the drawn VDTA as a device of its own, so the extracted block holds 326 MOS and 249 wiring capacitors against 76 MOS in the schematic. The filter, with two VDTAs, grows from 253 to 753 MOS.

The netlist came from `signoff extract signoff/vdta.toml vdta` (build/extracted/vdta.spice). The deck was the one that `signoff sim signoff/donquad.toml response --corner tt` writes, with its control block cut to one operating point and one AC sweep (200 points a decade, 100 kHz to 100 MHz, code 32, low range) and its VDTA replaced by the extracted netlist. Each version ran three times in ngspice on one thread at tt, in a scratch folder under build/. The machine was shared (load 3 to 4 on 8 cores), so the shortest of the three runs is given.

The times measured are listed below.

| VDTA in the filter | MOS in the filter | Operating point (s) | Operating point and AC (s) |
|---|---|---|---|
| schematic | 253 | 1.2 | 2.0 |
| extracted | 753 | 4.3 | 9.0 |
| extracted, parallel fingers merged | 231 | | 1.5 |

The extracted filter takes about 4.5 times as long as the schematic one, more than the factor of two to three that the plan allowed for. The model bench, with 128 settings at four corners, grows in the same ratio.

For the last row, fingers with the same four nets and length were merged by a scratch script into one device with the summed width, junction areas and perimeters and ng set to the finger count, 65 devices for each VDTA. It gave the same fo (5.1215 against 5.1214 MHz) and Q (1.0467) as the unmerged netlist. Such a netlist could be handed to signoff as the block's own extracted netlist, which must match the schematic and keep at least half of Magic's capacitance.
