# Characterisation method

We characterise each cell on the netlist that signoff simulates, our C-only Magic extraction of the kit layout (build/extracted/LIBRARY/CELL.spice), with the kit's combined device models at the corner's model section, supply and temperature. `--netlist plain` takes the kit's CDL instead, converted to SPICE.

## Sessions

One ngspice session runs per cell, corner and refinement round, so the models are loaded once for every arc and grid point of that round. The deck is decks/char.sp with one block of decks/sweep.sp per edge arc, and a `foreach` loop over the points inside each block. Every point runs `destroy all` before its `tran`, and its measurements are named by arc and point number (a3_y6_17), so a stale plot can never be read. The runner fails the whole session on any Error line, failed measure, aborted analysis, empty value or missing name, and a failed session writes nothing. Each worker has its own run folder (build/char/workerN) with a .spiceinit that sets one OpenMP thread, because this ngspice is built with two by default.

Each successful session's log is kept in build/cache under the SHA-256 of its deck, with the netlist's path replaced by the netlist's text, so a deck that differs in any character or a changed netlist is simulated again. A failed session is never kept. A cached log is read back through the same checks as a fresh one. `--fresh` simulates every session again and replaces its entry, and make check characterises the CI sample that way.

## Arcs and side states

The timing groups, their `when` conditions, senses and types are read from the library's own shipped file at the nearest shipped corner of the same process. For each group every assignment of the other inputs that satisfies the `when` and makes the output follow the related pin with the group's sense is a side state. Each side state gives two edge arcs, output rise and output fall. hdll has one state per group. Where an hd group has no `when` and several states, each table entry is written from the state with the largest delay at that entry, and its transition and ECSM waveform are taken from the same state.

## Measurements

The input is a straight ramp between the rails. Its full length is the Liberty slew times the slew derate over the span of the slew thresholds (hd 1.0 / 0.6, hdll 0.75 / 0.6 of the index value). From every point we take:

| figure | definition |
|---|---|
| delay | input threshold crossing to output threshold crossing (50 % and 50 % in both libraries) |
| transition | time between the slew thresholds (20 and 80 %) over the slew derate |
| ECSM | times of the output crossing 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95 and 0.98 of the supply, from the input threshold crossing |

Output crossings use the last crossing in the edge's direction, which skips the small opposite step that input coupling puts on the output. A falling output lists the same supply fractions, reached in reverse order.

## Time step

Each point is first run with the largest step at a twentieth of the ramp, or a four-hundredth of the run where that is longer. Where the output's 10 to 90 % edge turns out shorter than forty steps, the point is run again with the step at a fortieth of that edge, up to four edge lengths past the 90 % crossing or just past the end of the input ramp, whichever is later. Without the second run the transitions of a slow ramp into a small load come out long: a run of extracted hd inv_1 at tt_025C_1v80 on 2026-12-19 (slew 0.467 ns, load 1.23 fF, output falling) gave 79.3 ps with the step at a twentieth of the ramp against 71.9 ps with it at a thousandth. The unit test TimeStep.HalvedStepMovesDelayLittle holds the delay and transition at two points of hd xnor2_1 to 0.5 ps or 0.5 % when the steps are halved.

## Grid refinement

The kit's index grid is run first, with the midpoint of every slew interval at every load and of every load interval at every slew. A midpoint that misses bilinear interpolation of the written table by more than half the specification's bound (2.5 % or 1 ps) joins the index, and the round repeats, at most three rounds. All tables of a cell share one index. The midpoints of the final grid are never table entries, and their worst error against the table is the cell's unseen-point figure in build/char/report.CORNER.json. A cell whose unseen-point figure exceeds the full bound is not written.

## Pin capacitance

Input capacitance is the charge drawn from the pin's source over one full ramp divided by the supply, with the output switching in the pin's first sensitising side state, at the middle slew of the grid and the smallest load. Rising and falling ramps give rise_capacitance and fall_capacitance, and capacitance is their mean.

## Liberty

Each cell file holds the header of the library at the nearest shipped corner of the same process, with the library name, operating conditions, nom_ values and the supplies at the shipped voltage moved to the corner, then one cell. The cell keeps the kit's cell, pin and pg_pin attributes and names, timing_sense, timing_type, `when` and template names, and carries our tables. Power and leakage groups are not written yet. The ECSM waveforms sit in rise_transition and fall_transition as ecsm_waveform groups, one per grid point in index order.

## Checks of written figures

signoff simulates the delay and slew tables again, on and between grid points, and compares pin capacitance roughly. The figures it does not simulate are checked by build/fawave_figure_tests against a second simulation of hdll xnor2_1 at tt_100C_1v80, which tests/check.sh runs after characterisation. The second simulation uses a fixed 0.05 ps step and finds crossings and charge from the written waveform.

| figure | point | tolerance |
|---|---|---|
| ECSM crossing times, rise and fall | first timing group, grid point (3, 3) | 1 % or 0.5 ps |
| unseen-point figure | the reported worst midpoint | 0.25 ps plus 25 % |
| pin capacitance of A, rise and fall | middle slew and smallest load of the shipped grid | 2 % |

Two planted faults in the ECSM writer, times scaled by 1000 and rise and fall waveforms swapped on xnor2_1, are [[fault]] entries of signoff/hdll.toml. Each is caught by the ECSM figure check after tests/faults/ecsm_check.sh rebuilds fawave and writes the cell again, with its sessions read from the cache.

## Rules for parts not built yet

- Playback must check ECSM waveforms in the upper load columns too. The direct and the playback run add a capacitor at the driver output and take it into the ECSM lookup, and the checked points include points off the grid in both axes and in the last slew and load intervals.
- The jitter slope must come from the noise bias's own side state, and playback and whole-path references must run in the side state that the table holds. Every side state's results are kept for this.
