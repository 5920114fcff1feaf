# Output buffers: the drawn cells

Each output has its own drawn buffer, sf_buffer_lp, sf_buffer_bp and sf_buffer_hp, written by layout/sf_buffer.tcl. A drawn cell is compared with one subcircuit, and the three buffers differ in their sink and follower fingers, so cells/buffers.spice holds three wrappers that place sf_buffer with each output's sizes, and cells/donquad.spice places the wrappers. The parameterised sf_buffer stays as it was for its block testbench, the gm_law deck, the model's block fixture and signoff/vdta.toml.

## 1 Arrangement

Each cell has three parts side by side. On the left stand the four resistors (the sink's rppd, the copy's and the reference's rppd of 154 µm, and the gate filter's rhigh), and the two 1 pF MIM capacitors lie over them. In the middle, vertical Metal4 trunks carry every net, one for each. On the right, a single column of devices is placed from the power-down switches at the bottom, through the cascode bias, the copy and the reference, and the sink rows to the follower and its cascode above them, with the two PMOS of the bias copy at the top. The sink rows sit directly below the follower, so the follower and its sink are side by side. Every device has its own substrate or well tap row below it, and each terminal leaves on Metal3 at its own height to its trunk.

A trunk spans only its own stubs, and the trunks of the ports run on to the top edge, where the ports are labelled. The input in is at the end of the bundle beside out, and the input switch xm_pdin sits just below the follower, so the core node carries as little wire as possible.

The cell sizes and port places of the GDS are listed below, in µm in the cell's own frame, whose lower left corner lies at (1.30, 2.99) in all three. Every port is a Metal4 trunk reaching the top edge at y = 161.39, labelled at y = 160.7.

| Cell | Width | Height | Sink rows | vdd | vss | in | out | ibias | pd |
|---|---|---|---|---|---|---|---|---|---|
| sf_buffer_lp | 63.40 | 158.40 | 2 × 16 | 29.0 | 29.8 | 39.4 | 38.6 | 31.4 | 30.6 |
| sf_buffer_bp | 78.18 | 158.40 | 4 × 22 | 35.5 | 36.3 | 45.9 | 45.1 | 37.9 | 37.1 |
| sf_buffer_hp | 63.40 | 158.40 | 2 × 16 | 29.0 | 29.8 | 39.4 | 38.6 | 31.4 | 30.6 |

## 2 Rows

signoff/sf_buffer.toml is of kind analog at tt, slow_cold and fast_cold. The deck benches/blocks/buffers.spice feeds each drawn buffer from 2.5 µA, loads it with 2 pF and prints its gain at 100 kHz and its -3 dB frequency. The limits come from the following reasons.

| Row | Limit | Reason |
|---|---|---|
| gain_lp, gain_bp, gain_hp | ≥ -2 dB | the passband row allows -4 dB for core and buffer together |
| pole_lp, pole_hp | ≥ 60 MHz | at four times the 14.8 MHz top fo the pin is within 0.26 dB of the core |
| pole_bp | ≥ 135 MHz | peak reading within 0.1 % at the 8.5 MHz known-code peak of the high range |
| pole_bp_fast_cold | ≥ 181 MHz | the same at 11.4 MHz, the highest known-code peak with mismatch |

A pole at fp moves a Q = 1 peak down by about (fo/fp)²/4, which gives the two bp limits. The rules bench runs `python3 layout/rules.py` on each of the three cells.

## 3 Failures met

### 3.1 Parameters in LVS

netgen alone flattens a subcircuit with its default parameters, so a wrapper that sets fingers=4 was compared as fingers=2. signoff's own LVS does take the instance's parameters. A test cell with one drawn 10 µm device matched a wrapper with fingers=4 and failed on W with fingers=3, so the wrappers in cells/buffers.spice are compared at their own sizes.

### 3.2 TopVia1 missing

The top plates of the MIM capacitors reach their trunks through a TopMetal1 arm, TopVia1 and a Metal5 island. With via5 painted 0.42 µm square, Magic wrote no TopVia1 and LVS found both top plates open. Magic's output rule draws a 0.42 µm cut with a 0.1 µm border, so the painted contact must be 0.62 µm square.

### 3.3 Resistors without EXTBlock

Extracted straight from Magic's GDS, the resistors were no devices, because Magic leaves out EXTBlock (and nSD for rhigh). After layout/resistor_layers.py, rppd and rhigh both match in LVS, and the extracted values are those of the schematic (rppd 0.5 µm by 154 µm, rhigh 0.5 µm by 12.9 µm).

### 3.4 DRC

The first cut had three kinds of errors in the kit's deck.

| Rule | Cause | Fix |
|---|---|---|
| M2.d | the Metal2 strips of the 0.5 µm switches are 0.09 µm² | strips of devices of 1 µm or less lengthened on Metal2 |
| M3.b | a rail at the centre of a 0.5 µm switch came within 0.13 µm of its gate stack | rail 0.2 µm below the centre |
| M3.b, M4.b | the vss bar under the resistors and the first tap met on the vss trunk 0.44 µm apart | column started 1.5 µm higher |

### 3.5 Wiring on the core node

In the first cut every trunk ran the full height and in sat between vss and out. The extracted hp buffer had 23 fF from in to vss, 18 fF from in to out and 16 fF from ibias to pd. With trunks cut to their own stubs, xm_pdin moved beside the follower and in placed at the end of the bundle, the bp buffer has 12 fF from in to vss and 15 fF from in to out, the latter bootstrapped by the follower.

## 4 Results

The drawn buffers were checked with `signoff run signoff/sf_buffer.toml` on commit de0421d, which passed with DRC clean, LVS matched and every row met in all three cells. The schematic figures are from `signoff sim signoff/donquad.toml sf_buffer_block --corner tt,slow_cold,slow_hot,fast_cold --samples 0 -j 1` on the same commit.

| Figure | tt | slow_cold | fast_cold | slow_hot |
|---|---|---|---|---|
| pole lp / bp / hp, extracted (MHz) | 81.2 / 169.9 / 71.7 | 95.1 / 192.6 / 82.0 | 96.8 / 197.2 / 83.9 | |
| pole lp / bp / hp, schematic (MHz) | 82.1 / 172.3 / 72.4 | 96.1 / 195.1 / 82.8 | 97.8 / 199.8 / 84.7 | 71.2 / 151.4 / 63.3 |
| gain lp / bp / hp, extracted (dB) | -1.53 / -1.54 / -1.54 | -1.53 / -1.55 / -1.54 | -1.46 / -1.47 / -1.47 | |

The wiring moves each pole down by 1 to 1.5 %. Magic extracts 500 fF of wiring in sf_buffer_lp, 760 fF in sf_buffer_bp and 460 fF in sf_buffer_hp, most of it on the large sink and follower nodes.

The filter benches below were run on the drawn buffers, each at one corner, with `signoff sim signoff/donquad.toml BENCH --corner CORNER --samples 0`. The runs on commit f49d6ae had the range hold still as a schematic, and the later ones had it drawn as well.

| Bench | Corner | Commit | Row | Figure |
|---|---|---|---|---|
| trim | tt | f49d6ae | bp_peak_reading | -0.061 % |
| trim | slow_hot | 7b42cec | bp_peak_reading | -0.050 % |
| power_down | tt | f49d6ae | power_down_current | 0.124 µA |
| power_down | fast_cold | f49d6ae | wake_up | 4.04 µs |
| psrr | tt | f49d6ae | psrr_1mhz | 54.3 dB |
| psrr | slow_hot | b46ff94 | psrr_1mhz | 51.5 dB |
| model | tt | b46ff94 | dynamic_range (stretch) | 51.19 dB in the model, 51.62 dB on the transistors |

The trimmed fo read 0.80 % (low range) and -0.16 % (high range) at tt and -0.48 % and -0.19 % at slow_hot with the trim constants unchanged. On commit e3aab19, with the range hold drawn too, trim at tt read 0.74 % and -0.29 % with bp_peak_reading at -0.061 %, and power_down at tt read 0.124 µA. The model fixture now simulates the three drawn buffers, and model_fo read 0.71 % at tt.

With tests/faults/buffer_sink_on_in_power_down.patch applied to a copy of commit 7b42cec and built by make extract, LVS matched and power_down_current read 101 µA at tt.
