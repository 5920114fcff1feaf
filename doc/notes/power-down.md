# Power-down: subthreshold tail of the bias nodes

## 1 Finding

The first power-down bench run at tt (commit e243cf5), with the DAC, the buffers and the VDTA
termination switched off by pd, read 20.7 µA of supply current 8 µs after pd
rose, against 1 µA. The current was still falling, from 195 µA 2 µs after pd
to 72, 39, 25 and 18 µA at 4, 6, 8 and 10 µs.

## 2 Cause

With the DAC stopped, the squarers and the transconductors were left to their
own diode-connected devices. A diode node with no current to hold it drifts
towards its rail in subthreshold, and the diode keeps conducting while it
does. The current falls only as the node approaches the rail, about as 1/t.
A transient with the device currents saved showed about 1.2 µA in each PMOS
load diode of the transconductors, the same again in each load's source and
copy, which feed the NMOS mirrors to vss, and 0.57 µA in each squarer's sum
mirror MPP, whose gate holds about 15 pF. With the load and MPP gates held at
vdd, the squarers' switches carried 0.38 µA each, which came from the loop
NMOS: their gates on ia hold about 13,500 µm² of gate and drained through the
level-shift diodes in the same way.

## 3 Fix

Every bias gate of the VDTA is now put on its off rail by a switch. Each
transconductor gets two 1 µm PMOS from loadp and loadn to vdd, each squarer a
PMOS from p to vdd and NMOS from ia and nb to vss, and the VDTA its own
inverter for the PMOS gates (pdb). The buffers' sink gates and core nodes and
the DAC's mirror gates already had such switches. The output pins are held
near vss by a 0.5 µm by 4 µm NMOS in each buffer, about 30 kΩ, so a pin held
by the next stage sees a weak load.

Before the switches were drawn, the power-down bench was run with the circuits
of commit 8d6aa8d and the VDTA schematic in the filter (a copy of the configuration without the VDTA's
layout). It gave the figures below, 8 µs into power-down, the worse of the
two ranges.

| Corner | Supply current (µA) | iref (mV) | Wake-up (µs) |
|---|---|---|---|
| tt | 0.096 | 5.6 | 3.69 |
| slow_cold | 0.070 | 5.0 | 3.69 |
| slow_hot | 0.109 | 7.5 | 3.59 |
| fast_cold | 0.075 | 4.1 | 4.04 |
| ff, 85 C | 0.137 | | 3.89 |
