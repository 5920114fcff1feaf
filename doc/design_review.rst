.. ----------------------------------------------------------------------
.. design_review.rst  review findings of the Donquad plan
.. ----------------------------------------------------------------------

Design review
=============

The plan was reviewed before design work by reading and hand calculation,
with no simulation. Each finding below gives the failing case, its severity,
the fix taken into the design and the bench or run that covers it.

1. Findings of the first review
-------------------------------

The table below lists the findings R1 to R8.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 13.7 % drop of gm/IB from code 63 to code 0 puts code 0 11 % off a
       least-squares line through the origin, over the 10 % limit.
     - serious
     - The figure is the largest deviation from the line through the origin
       that minimises it, d/(2 - d) for a drop d. The capacitors are split
       unevenly for a range ratio of 2.00, so a drop of 7 % is enough.
     - gm_law at every corner prints the drop and each stage's deviation;
       tuning at tt.
   * - R2
     - ISQ at code 0 is 2.45 uA against a 45 uA pedestal. A pedestal error of
       0.5 % moves the drop to 8 or 16 %, and 1.25 % of device mismatch gives
       sigma(gm) of 5 % at the trim code.
     - serious
     - The pedestal comes from a cascoded replica loop held at IB = 0, with
       large loop and replica devices.
     - gm_law prints ISQ against IB^2/(8 IA) at codes 0, 32 and 63; the
       squarer's own testbench; the Q mismatch rows.
   * - R3
     - At fast_cold the 4.5 MHz code is about 8, where one step is 2.5 % of
       fo, and a law fitted at tt errs by 1.3 %, so the trimmed error reaches
       2.2 to 2.7 %.
     - serious
     - The trim law becomes the model's filter-level fo(code). Until then a
       law proportional to IB is used, and the trim bench prints the error at
       the chosen code and both neighbours.
     - trim at every corner.
   * - R4
     - A termination of about 1/gm on x+ inside the VDTA halves the lowpass
       gain of VDTA2 and gives Q = 0.71.
     - serious
     - x+ and x- are plain ports of the VDTA. Only the complementary output
       of the F stage is terminated inside. x+ of VDTA1 goes to a diode pair
       near mid-supply at the top level, never to the vcm pin.
     - response at every corner; transient prints the largest vcm pin
       current in its settled windows.
   * - R5
     - Six transconductor outputs on 6 pF give about 107 uV rms at lp to
       20 MHz, 50.4 dB against the 55 dB stretch row.
     - minor (stretch)
     - The noise budget is about 100 uV. The stretch row stays unmet and is
       printed with the model's figure.
     - the model, not built yet.
   * - R6
     - One bias output for three followers gives each 53 uA and a 58 MHz
       pole, which moves the 9 MHz peak reading by 0.6 % and Q by 1.8 %.
     - minor
     - Each buffer has its own bias output and a pole of 200 MHz or more
       into 2 pF.
     - the sf_buffer testbench.
   * - R7
     - At slow_cold the tail node sits near 0.39 V at code 63 and the
       followers near 0.42 V.
     - minor
     - The tail Vdsat is at most 0.2 V and the follower sink's 0.15 V, with
       100 mV above saturation on every device.
     - the operating-point listing at slow_cold in doc/notes.
   * - R8
     - After a power-up in the high range the floating bottom plates sit near
       1.63 V, so closing the switches steps bp and lp by about -0.8 V.
     - minor
     - A leaker of at least 2 MOhm holds each switched bottom plate near vss.
     - transient (function_tt), whose windows follow both range changes.

2. Cases of the second review
-----------------------------

The table below lists the cases of a second reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The trim measures at code 32 while 4.5 MHz needs about code 7 at
       fast_cold. A pedestal error moves gm by 6.7 e there and 3.0 e at code
       32, which the trim cannot see, so trimmed fo has a sigma of about
       0.95 % and no row runs trimmed fo with mismatch.
     - serious
     - The trim bench prints the trimmed fo error in every mismatch sample,
       held by the project's rows fo_low_mismatch and fo_high_mismatch.
     - trim with 10 mismatch samples.
   * - S2
     - One stored code for both ranges misses the high-range target by 4.3 %
       with a trim error of -1.3 % and a range ratio of 1.94.
     - serious
     - Each range has its own measurement at code 32 and its own stored
       code, applied together with the range pin.
     - trim, which measures and picks a code separately in each range.

3. Cases of the third review
----------------------------

A third reading covered the trim law, the Q margin and the layout of the
VDTA, checked against the kit's rule deck and a sweep of all 64 codes in both
ranges of the first schematic. The table below lists its cases.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A pedestal error e moves gm by 6.6 e at code 11, the 4.5 MHz code at
       fast_cold, and by 3.4 e at code 32, where the trim measures. Four
       squarers of sigma 0.25 % leave about 0.8 % of sigma in trimmed fo at
       fast_cold on top of a grid error of 1.0 %, while every mismatch row ran
       at tt, where the term is 0.2 %.
     - serious
     - The known code moves near code 21, where the residual is about 0.5 %
       at both fast_cold and slow_hot. The trimmed-fo mismatch rows of the
       project run at tt, fast_cold and slow_hot.
     - trim with 10 mismatch samples at tt, fast_cold and slow_hot
       (fo_low_mismatch, fo_high_mismatch).
   * - T2
     - Q is nearly flat in code but sits at 1.03 in the low range and 1.07 to
       1.09 in the high range, so a fixed capacitive term of about 0.4 pF
       and 2 % of sigma(Q) at the fast_cold codes, with extraction adding
       phase, bring the high range to 1.14 or 1.15.
     - serious
     - The nominal Q is centred at 1.00 within 0.03 in both ranges at every
       corner by the capacitor totals. A probe of the node admittances
       showed that the excess comes from the transconductors' excess phase,
       which acts as a fixed capacitance of gm times the stage delay (80 to
       91 fF), not from the node totals. lp carries 0.57 pF more than bp,
       set on the extracted VDTA.
     - range at every corner; trim with 10 mismatch samples at tt, fast_cold
       and slow_hot (q_low_mismatch, q_high_mismatch and the project's Q
       rows at the other two corners).
   * - T3
     - The five loop NMOS of a squarer have five bulk nets. Interdigitated
       finger by finger they need about 48 isolated pockets a squarer, and a
       PMOS loop needs 2.4 times the width and reverses every current.
     - serious
     - The loop stays NMOS and is matched at pocket level: each device in two
       isolated pockets, placed in common centroid with its replica. One
       squarer's pockets pass DRC and LVS before the rest is drawn.
     - drc and lvs of the VDTA configuration; the gm law of the extracted
       VDTA.
   * - T4
     - The model row compares 128 settings at four corners and the DAC fault
       reruns it at every corner. An extracted VDTA that keeps every finger
       grows the filter from 253 to about 700 MOS and its runs by two to
       three times.
     - minor
     - The operating point and AC run of the filter with the extracted VDTA
       is timed before the model bench is written, and each peak is found by
       a coarse and then a fine sweep.
     - the layout timing note; the time of the CI run in the README.

4. Cases of the fourth review
-----------------------------

A fourth reading covered the second cut (noise, pedestal, supply rejection,
power-down and large signals) against the netlists, benches and notes of the
drawn VDTA, by reading and hand calculation. The table below lists its cases.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - Loads and mirrors at lower gm/ID sized at slow_cold fail at slow_hot.
       Vdsat grows about 1.4 times from -40 C to 85 C while Vtn falls only
       about 0.15 V, so overdrives that keep 160 mV at slow_cold put the
       PMOS copy feeding the NMOS mirror diode about 0.45 V into triode at
       slow_hot, 3.0 V, codes 43 to 63, outputs near 1.70 V.
     - serious
     - The budget is Vdsat(copy) + Vgs(mirror) of 2.9 V or less and a
       source copy's Vdsat of 1.2 V or less at slow_hot, code 63, outputs at
       1.60 and 1.70 V. The loads run at L = 1.1 um and the sinks at
       L = 3 um, which gives 2.48 V and 0.71 V.
     - headroom at slow_cold and slow_hot; trim and the Q rows at slow_hot.
   * - U2
     - Bias filters push settling into the benches' fixed windows. A filter
       capacitor charged by a 10 uA reference slews and then needs about
       5 tau, while the THD bench analysed 4 to 8 us, where a 15 mV drift
       alone reads -36 dBc, and the power bench averaged 4 to 5 us. A 1 MHz
       amplitude within 1 dB passes a filter that is still 30 to 60 %
       detuned.
     - serious
     - Every bias settles within 0.5 % 3 us after the supply ramp and after
       pd falls at slow_cold with wcs passives, and PMOS gate capacitors go
       to vdd. The THD and power benches compare two windows, and the
       wake-up from power-down is judged by the bandpass phase at the
       trimmed fo.
     - thd_settled and power_settled; the wake-up row of power_down at
       every corner; the DAC and buffer testbenches at slow_cold.
   * - U3
     - Power-down leaves the termination stacks of each VDTA and the x+
       dummy, diode stacks of about 10 uA each, and a follower conducts
       milliamperes into a pin held low while its core node keeps its
       charge.
     - serious
     - The VDTA gets a pd port and each stack a series switch. The
       followers are turned off with their core nodes in power-down.
     - power_down in both ranges at every corner, with the current printed
       at ff 85 C as well; the planted fault that leaves one buffer's sink
       on.
   * - U4
     - Four times the area on the loop and replica devices alone cuts the
       pedestal residual between the known code 21 and code 43 from about
       0.55 % to 0.39 %, because the sum mirror MPP and MPQ and the DAC bits
       that differ between the codes stay as they are.
     - serious
     - MPP and MPQ scale with the loop, and the IB units of the DAC get four
       times their area, for about 0.28 %.
     - fo_low_mismatch and fo_high_mismatch at tt, fast_cold and slow_hot,
       seed 1 in CI and seeds 2 and 3 in the mismatch note.
   * - U5
     - Once the DAC and the banks are simulated extracted, the patches that
       drop the range inverter and exchange bits 4 and 5 reach only LVS and
       the block testbenches, so range_ratio and the row that the DAC fault
       fails (model_fo in the second cut, fo_trimmed_low since the repairs
       before drawing) pass in the fault copies.
     - serious
     - Both faults patch the layout script and the schematic together, with
       a build step that draws and extracts the patched block again, then
       the top level and its netlist. The buffer and range-hold faults do
       the same, the latter in the top level's script and schematic.
     - the four faults of the filter configuration, each built with
       ``make extract`` limited to its block, in every CI run since the
       whole filter was drawn.

5. Cases of the fifth review
----------------------------

A fifth reading covered the repairs before the whole filter is drawn and the
plan of tracking mode, a master-slave loop that sets gm against a
switched-capacitor reference, against the netlists and datasheet of the
second cut, by reading and hand calculation. Tracking mode is not built yet,
so V1, V2 and V4 have no bench so far. The table below lists the cases.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The master pushes gm·V1 into an inverting integrator whose output
       drives the PMOS unit gate of the DAC. After power-up or pd the gate
       sits at vdd with IB = 0, the switched capacitor pulls the node down,
       and the output holds the gate at vdd, so the loop never starts.
       Started above lock it runs to the other rail.
     - serious
     - The master sinks gm·V1 and the switched capacitor delivers
       f·Csc·V2, so IB = 0 drives the gate down and the loop starts by
       itself.
     - Not built. The chained tracking transient at every corner, from the
       supply ramp and once with the unit gate at vss.
   * - V2
     - The master's pair and mirrors give sigma(Vos) of about 4 mV, so with
       V1 = 50 mV fo has about 8 % sigma untrimmed, and a -3 sigma sample
       trims near code 8, where the grid and the large-signal Gm exceed
       2 %.
     - serious
     - The master is chopped, V1 is about 25 mV with V2/V1 near 16 and Csc
       about 1 pF.
     - Not built. The model's tracking spread with the master's operating
       point in every sample, and recorded transistor locks of the samples.
       The split of the untrimmed fo mismatch by device class is its input
       (the note Mismatch split of the untrimmed fo).
   * - V3
     - The tuner takes at least 1.35 mW, so with the second cut's 11.73 mW at
       code 63 and tt the filter in tracking mode would reach about
       12.15 mW, over the 12 mW limit.
     - serious
     - The power at code 63 and tt is brought to 10.4 mW or less before the
       tuner is added, with the dynamic range, THD and every row kept.
     - power at tt, and the power printed at every corner.
   * - V4
     - About 40 lock transients of the whole IP with the tuner for corners,
       drift, spurs and mismatch would not fit the CI time.
     - serious
     - One lock run is timed first. CI holds one chained transient a corner
       and the drift locks, and the mismatch spread comes from the model.
     - Not built. The time of the CI run in the README.
   * - V5
     - A bottom-plate hold that ends on a fixed bias-settling time lets the
       open plates follow the nodes up again when IB starts late, as in
       tracking mode, and a range fall then brings back the dip of lp to
       about 0.02 V.
     - serious
     - Every range switch is held closed until bp and lp have reached their
       DC level, sensed on the nodes themselves, after the supply ramp and
       after pd falls.
     - range_change_departure and range_change_recovery at every corner;
       the planted fault that removes the hold.
   * - V6
     - Runs with 20 and 100 µs supply ramps: the hold ends before vdd is
       up, and a range fall 1 µs later fails range_change_departure.
     - minor
     - None in the circuit. The datasheet states the 1 µs ramp.
     - Not built.
