# Characterisation method

We characterise each cell on the netlist that signoff simulates, our C-only Magic extraction of the kit layout (build/extracted/LIBRARY/CELL.spice), with the kit's combined device models at the corner's model section, supply and temperature. `--netlist plain` takes the kit's CDL instead, converted to SPICE.

## Extraction

extract/run.sh runs Magic once per library on the cells named and passes each netlist through extract/canonical.sh into build/extracted/LIBRARY. Magic writes the parasitic capacitors, and the two nodes of each, in an order that changes from one run to the next. canonical.sh writes every capacitor with its nodes in byte order, sorts the lines and numbers them from C0, and leaves the devices and every other line as Magic wrote them. Magic's own netlist stays in build/extract_work/LIBRARY. A capacitor line that does not hold two nodes and a number, or a second block of capacitors, fails the extraction.

The text is made canonical because the cache key holds the netlist text ("Sessions"), so a reordered netlist of an unchanged layout would run every sweep of its cell again. We fixed the text rather than read it in a canonical order inside the key, so that the netlist that char and signoff simulate is the one that the key describes. At 2e81c10, `PDK_ROOT=/opt/pdk extract/run.sh hdll inv_1`, run three times in a row, wrote two different netlists, and three runs of the CI sample in one Magic session (`extract/run.sh hdll xnor2_1 nand2_8 einvp_2 inv_1 buf_1`) two more. Every one held the same devices and the same capacitors between the same nodes. Run under `setarch -R`, without address-space randomisation, the three runs of hdll inv_1 agreed, so the order follows memory addresses, and neither the other cells of the session nor the files left in the work folder play a part. At a21f937, each CI cell of each library was extracted seven times, six times in the batch of five and once alone, each into a work folder of its own (`EXTRACT_OUT_DIR=... EXTRACT_WORK_DIR=... extract/run.sh LIBRARY CELLS`). Magic wrote 5 to 7 different texts of each cell, all of one circuit, and canonical.sh made one text of each, equal to that of `make extract`. EXTRACT_OUT_DIR and EXTRACT_WORK_DIR move the output and work folders, and run.sh removes only the named cells' files from the work folder.

The ctest test extract (tests/extract_test.sh) holds canonical.sh to a hand-written netlist (tests/cases/extract) with nodes in both orders and lines out of order, and fails it on five garbled netlists and a missing one. It extracts inv_1 of each library into an empty work folder and into one that holds the other four CI cells, requires both netlists to be equal byte for byte, and holds each of the ten netlists to Magic's own, with the same lines apart from the capacitors and the same set of node pairs and values. A cell not in the kit (nokit_1) must fail with its name. It needs magic and PDK_ROOT, and fails without them. Figures.FreshExtractionReadsEverySweepFromTheCache extracts hdll inv_1 again after make check's char, characterises it at tt_025C_1v80 in a project folder of its own with the project's build/cache, and requires every sweep to come from the cache and the Liberty file to equal lib/sky130_fd_sc_hdll/tt_025C_1v80/sky130_fd_sc_hdll__inv_1.lib byte for byte. Its ngspice answers `-v` for the key and refuses every deck, so a miss fails in about a second and stores nothing.

## Corners

A corner name has the form PROCESS_TEMPC_VvMV (tt_025C_1v80, ss_n40C_1v44), where the process selects a section of the kit's combined models and the supply goes on VPWR and VPB. A name must be spelled exactly as fawave writes it, so tt_25C_1v80 is refused with tt_025C_1v80 as the name expected. Otherwise one point could be simulated and filed under two names.

`fawave corners` reads every shipped hd and hdll header. The missing points of a library are the cross product of every model corner, supply and temperature that the headers name, less the points that the library ships. The kit's headers name 3 model corners (tt, ss, ff), 10 supplies from 1.28 to 1.95 V and 3 temperatures (-40, 25 and 100 C), so of the 90 points hd misses 74 and hdll 87. The span column marks a point inside where its supply and its temperature are both among those the headers ship for its model corner (ss: 1.28, 1.35, 1.40, 1.44, 1.60 and 1.76 V at -40 and 100 C). These are the usual points to build first, 6 for hd and 19 for hdll. `--json` carries the same flag as `inside`.

The transistor sections of the model file (.lib names of two letters of t, s and f) that no header names, sf and fs, are listed apart as model corners with no shipped library. The others (ll, hh, hl, lh, the _mm sections and mc) vary resistors and capacitors or add mismatch and are not corners. `char` takes its thresholds, derate and grids from a shipped header of the same process, so it takes tt, ss and ff only and refuses sf and fs for that reason. The corner parser names the same three for an unknown process, from the same table.

A corner is an extrapolation where its temperature lies outside -40 to 125 C or its supply outside the span of supplies that the hd and hdll headers ship over every model corner (1.28 to 1.95 V, read from the headers). `corners` gives the reason beside the point. `char` prints it before its first session, puts it in every cell entry of build/char/report.CORNER.json (`extrapolated`, empty for a corner inside), and writes it as a comment above the operating conditions of each library it writes at that corner.

`char` refuses, before any session, a supply more than 10 % above the largest supply the headers ship, that is above 2.145 V. The kit's thin-oxide 1.8 V devices are rated to 1.95 V and their models are not fitted beyond it. So tt_025C_2v14 runs with the flag and tt_025C_2v15 is refused. A low supply stays allowed, because a near-threshold point either measures or fails with a message that names the output that never crossed.

`char` runs at every point that `corners` lists. doc/reports/corners.md, from a run of buf_1 and inv_1 in both libraries at the 19 in-span points that hdll lacks (commit 352fcd8, with the kit's start-up file, on 6 cores), gives per point the grids, points, longer runs, worst unseen-point figure, largest written transition and session time. In that run 73 of the 76 cells were written, and hd inv_1 was left out by the bound at ss_100C_1v35, ss_100C_1v40 and ss_100C_1v44 after four rounds (1.33, 1.23 and 1.68 of it), as in the run before the start-up file. The slow points are what the longer runs and the split sweeps (below, "Sessions" and "Time step") were built for: 1,138 points ran longer, and 30 arc rounds of up to 1,820 points ran as several sweeps. No library of that run is kept.

### Kit consistency off tt

Before a corner off tt is signed off against the kit, we measured where the kit's own tables agree with our method on them. `tools/kit_study.sh` characterises the CI sample at every point that a library ships off tt (hd 14, hdll ss_n40C_1v44 and ff_100C_1v95) and at the tt points, runs a cell that char leaves out again with six rounds from the same cache, and runs signoff's arcs and reference checks on each merged library through the configurations in signoff/kit (a partial run, not a sign-off). doc/reports/kit-consistency.md gives, per point, cell and table kind, the signed and absolute median error on the kit grid and between its points, the arcs check's verdict and a histogram. Its figures are from the runs of 2026-12-21 at 352fcd8, with the kit's start-up file in every run folder. The study made on 2026-12-20 without it is superseded.

- At tt the reference median is 5.81 % (hd tt_025C_1v80), 6.06 % (hd tt_100C_1v80) and 5.80 % (hdll tt_025C_1v80), as before the mode. Of the shipped points off tt only hd ff_100C_1v95 meets the specification's 10 %, at 9.64 % (11.12 % without the mode).
- At the hd ss points the median is 13.3 to 19.0 %, with our tables faster than the kit's (signed -10.5 to -16.2 %). At the other hd ff points it is 11.2 to 13.1 % with ours slower (+5.3 to +8.8 %). Against the study without the mode, hd's medians moved by 0.3 points or less at the ss points and came down by 0.2 to 1.5 points at the ff points, where mode.md shows the hd pull-up 1.3 % faster.
- At hdll ss_n40C_1v44 the median is 15.71 % (17.97 % without the mode). Per cell it is 23.3 % for inv_1 (signed -0.4 %, with its cell_rise +34.3 % on the kit grid, up from +17.5 %), 16.6 % for nand2_8 (all fast), 5.5 % for xnor2_1 (from 14.3 %) and 8.6 % for buf_1. At hdll ff_100C_1v95 it is 12.78 % (14.47 % before), with inv_1 at 15.4 %, nand2_8 at 12.1 % and buf_1 at 24.5 %.
- signoff's arcs check passed every item at every point, hdll ss_n40C_1v44 included (70 of 70). Without the mode it failed 28 of 70 items there, every one an output rise with our table 5 to 15 % faster than its ngspice. That was the cause the study of 2026-12-20 could not name: signoff runs its decks in the kit's compatibility mode, and the hdll pull-up took another model bin in ours ("Start-up file" under "Sessions").
- xnor2_1 at ff_100C_1v95 is left out by char in both libraries, its ECSM 0.98 crossing of Y falling as B falls at 19.3 (hd) and 19.1 (hdll) times the bound after four rounds and further off after six (20.9 and 26.4), so that point is compared on three cells (signoff/pending).

One change at a time on hd xnor2_1 (doc/reports/kit_variants.py, run again with the mode) gave the following. With the kit's older binned models (libs.tech/ngspice/sky130.lib.spice, loaded by `fawave point --models`), ss_100C_1v60 moved from 10.1 to 3.8 %, but its fall tables stayed 7 to 10 % fast and tt_025C_1v80 moved from 1.8 to 10.1 %. The same change took nand2_8 at ss_100C_1v60 from 24.1 to 16.2 %. At ff_n40C_1v95 the binned models stop ngspice in the mode as well ("Too many iterations without convergence" just after the stop condition of every rising output), so ff was not compared with them. The plain netlist, a ramp read as 0 to 100 % or 10 to 90 %, delay thresholds of 40 or 60 % and a 10 to 90 % transition each left ss or ff, or both, as far off or further. No single change brought ss and ff near the kit, so no cause of the kit's offsets is named. The slow and pvt sets can therefore hold the shipped points off tt to the kit only as corners unlike the kit, with the offsets in the report's last table.

A missing corner takes its units, thresholds and slew derate from the nearest shipped header of its process, so `char` first holds every shipped header of the library to the one it takes and stops where any of these differ, naming the attribute, both values and both files. On this kit the 16 hd headers agree, and so do the 3 hdll ones.

Unit tests: KitInstalled.CornerListing counts the listing on the installed kit and MadeKit.MissingCornersByHand on a kit small enough to count by hand; KitInstalled.CharCorners holds the flags at 125 and 126 C, -40 and -41 C, 1.28 and 1.27 V, 1.95 and 1.96 V and the limit at 2.14 and 2.15 V; KitInstalled.ExtrapolatedCornerInHeaderAndReport holds the header comment and the report field. KitHeader.DisagreementNamesAttributeValuesAndFilesInBothOrders and KitInstalled.HeadersOfEachLibraryAgree hold the header check. CornersCli runs the program on the refused corners, and Cli.ExtrapolatedLeftOutCellExitsOneAndMustBeListed on one round of hdll inv_1 at tt_150C_1v80.

## Sessions

One ngspice session runs per cell, corner and refinement round, or one per worker where workers are free: a cell's thread holds one worker for its whole run and, at each round, borrows the workers that are free at that moment, and the round's edge arcs are dealt over them (arc k to session k mod n). So the last cells of a run, and a run of one cell, use every worker, and each session loads the models once. Each arc's sweep plans its steps from its own points only, so the tables do not depend on the split: hdll xnor2_1 at tt_100C_1v80 was written byte for byte the same with 1, 2 and 4 jobs (doc/reports/cost.md), and the unit test RoundSplit.EightArcsOnThreeWorkersAsOnOne holds eight arcs of hd xnor2_1 on three sessions to the figures of one. The deck is decks/char.sp with one block of decks/sweep.sp per edge arc, and a `foreach` loop over the points inside each block. Every point runs `destroy all` before its `tran`, and its measurements are named by arc and point number (a3_y6_17), so a stale plot can never be read. ngspice's `set` takes at most 998 words. A list of 999 prints "set: too many args." and leaves the variable undefined, so the log reader fails a session on that line. A sweep's lists hold one word a point: the slews, the loads, the planned neighbours and expected edges, and the measured edges that it grows point by point. So a sweep holds at most 900 points, and an arc with more in one round runs as several sweeps of the same session, each planning its steps from its own points, with measurements that keep the arc's point numbers. The report gives per cell the most points one edge arc ran in one round (largest_arc_round) and how many arc rounds were split (split_arc_rounds). Unit tests: SweepSplit.NineHundredPointsHoldOneSweepAndNineHundredAndOneTwo holds the split at 900 and 901; SweepSplit.ListPastWhatSetTakesFailsTheSession runs lists of 998 and 999 words in ngspice; SweepSplit.NineHundredAndNinetyNinePointsRunInTwoSweepsOfOneSession runs 999 points of both arcs of the stand-in (1 ohm, so the output follows the input) in one session of sweeps of 900 and 99, and holds every output transition to its input slew. The runner fails the whole session on any Error line, failed measure, aborted analysis, empty value or missing name, and a failed session writes nothing. Each worker has its own run folder (build/char/workerN) with the .spiceinit below.

### Start-up file

ngspice reads the .spiceinit of the folder it runs in, and the kit's libs.tech/combined/spinit asks to be copied there under that name. It sets `ngbehavior=hsa` (HSPICE compatibility, applied to the netlist as well) and `ng_nomodcheck`. Every run folder that fawave makes therefore gets a .spiceinit holding the spinit's lines as read from the kit at run time, followed by `set num_threads=1`, because this ngspice is built with two OpenMP threads by default. One routine writes it (spice::write_init with spice::init_text, src/spice/init.cpp): char's and point's workers, the noise run folder (bias search, device runs and the `--check` runs), the tests that run ngspice, and the report scripts, which call `fawave spiceinit FOLDER`. A kit without the spinit stops the run before any session, with the file's path and exit status 2. ngspice reads ./.spiceinit and then skips ~/.spiceinit, so a user's own start-up file does not reach a run.

The mode matters off tt. doc/reports/mode.md runs one deck of the extracted inv_1 (10 fF, table slew 100 ps) in a folder with the kit's start-up lines and in one with one thread alone (the set-up before this change), and `fawave point` at the same point, which agreed with the run in the mode at every point. The rise delay changes as follows with the mode (run of 2026-12-21 at 6af1ce5), while the fall delays move by 0.1 % at most:

| library | tt_025C_1v80 | ss_n40C_1v44 | ss_n40C_1v28 | ss_n40C_1v60 | ss_100C_1v60 | ff_n40C_1v95 | ff_100C_1v95 |
|---|---|---|---|---|---|---|---|
| hdll | +0.0 % | +15.4 % | +21.9 % | +12.5 % | +1.3 % | -5.8 % | +2.0 % |
| hd | +0.0 % | +0.4 % | +0.8 % | +0.2 % | +0.3 % | -1.3 % | -1.3 % |

The cause is the choice of model bin. The hdll pull-up is pfet_01v8_hvt at w = 1 um and l = 0.18 um, which lies on the corner of two bins of libs.tech/combined/continuous/models_fet.spice, phighvt_model.40 (l 0.15 to 0.18 um, w 0.55 to 1 um) and phighvt_model.31 (l 0.18 to 0.25 um, w 1 to 3 um). `showmod` after the run shows that ngspice takes bin 40 without the mode and bin 31 in it. The hd pull-up (w = 1 um, l = 0.15 um) lies on a width edge only, and the mode moves it from the bin of w 0.55 to 1 um to that of 1 to 3 um. The n-channel devices of both cells lie inside one bin and take the same bin either way. The two bins give the same delays at tt, to the printed digit, which is why the typical libraries did not change (below, "CI budget" names the comparison), and they part at -40 C on the ss section. signoff runs its decks in the mode ("Compatibility modes selected: hs a" in its logs), so a table made without it fails signoff's arcs check there (design review MODE). Figures.SlowCornerRiseUnderTheKitsStartUpFile characterises hdll inv_1 at ss_n40C_1v44 and holds the written rise delay and transition at one grid point to a deck of the test run with the kit's spinit, and the same deck run with one thread alone must differ by more than 10 %.

The .spiceinit text is part of the cache key, so no entry written without the mode is read again. Each per-cell file carries the run set-up's fingerprint as the library's comment attribute (`comment : "fawave run set-up SHA256";`), the SHA-256 of the .spiceinit text, the model fingerprint of the corner's section and ngspice's version line, the cache key's parts less the deck and netlist. char's report carries it with its three parts (`run_setup`), and `fawave run-setup --corner NAME` prints the current one. `fawave merge` refuses a file whose fingerprint is not the current one for its corner, or that has none, and names the file and the `fawave char` command that rewrites it, so a merge after an upgrade never mixes tables of two set-ups (design review STALE-MODE). signoff's liberty check, in which OpenSTA reads each library with no warning and Yosys reads it, passed on libraries carrying the attribute in the clean-clone run at 6af1ce5 ("CI budget").

The cache keeps each arc's sweep, and round one's pin capacitance sweeps together, in build/cache under a SHA-256 key of the deck that would run that sweep alone. The key covers:

- the deck text, with the netlist's path replaced, so the same cell hits in any copy of the project;
- the netlist text;
- the path, size and SHA-256 of every model file that the deck loads, which is the library file of its `.lib` line and every file that the named section pulls in by `.include` or `.lib`, followed down with each path taken relative to the file that names it (119 files for the tt section of the installed kit, some of them under libs.ref);
- the text of the .spiceinit that the session runs with;
- the line of `ngspice -v` that holds the version, run through $FAWAVE_NGSPICE where it is set.

The model fingerprint and the version line are taken once per process and shared by every thread, so a kit or ngspice changed during a run is seen by the next run only. On the installed kit the tt section loads 119 files (2.9 MB), and a timing of model_files and ngspice_version built against the sources of this section's commit (two runs on one core, files in the page cache, 2026-12-20) gave 31 to 47 ms for the walk and hash and 7 to 13 ms for `ngspice -v`. A model file that cannot be read, a section that its file lacks, a load line that does not parse or an ngspice that prints no version line fails the run, with the cache off too, because the run set-up fingerprint (above) needs the same walk and version line.

An entry is the log of the session that ran the sweep, after a first line `sha256 HASH`, where HASH is the SHA-256 of the key, a newline and the log. It is written to a temporary file and renamed into place. On a read the hash is checked first, so an edited value, a truncated entry, an entry without the hash line or an entry copied under another key fails with a message that names the entry and `--fresh`. The log is then read through the same checks as a fresh one and must hold every value of its sweep, or it fails the same way. A failed session is never kept, and a hit needs no particular split of the round. `--fresh` simulates every sweep again and replaces its entry, and make check characterises the CI sample that way.

Each session is started by `posix_spawn` in a process group of its own, with one OpenMP thread, its output going to its log. `std::system` was dropped, because glibc's `system()` ignores SIGINT in the caller while the child runs and the child would share fawave's group, which under make is the whole job. fawave blocks SIGTERM, SIGINT and SIGHUP in every thread, and one thread waits for them. On a signal it sends SIGTERM to each session's group, and SIGKILL to any that has not ended after 200 looks 10 ms apart. It then takes the lock that every result file and cache entry holds while it is written and renamed, so nothing is left half written, removes the result folders of the run that hold no file, and prints one line with the signal and the number of this run's sessions that went into the cache, before it exits with 128 plus the signal's number. A thread whose session was ended waits for that exit rather than report a failed session. Unit tests Signals.* send each signal to fawave alone, with a sleeping stand-in for ngspice, and check the status, the line, the sessions by process id and the absence of partial files. Rerun.InterruptedCharResumesFromTheCache stops a real char of hd inv_1 after its first cached session and runs it again to the file of the CI sample's run.

## Arcs and side states

The timing groups, their `when` conditions, senses and types are read from the library's own shipped file at the nearest shipped corner of the same process. For each group every assignment of the other inputs that satisfies the `when` and makes the output follow the related pin with the group's sense is a side state. Each side state gives two edge arcs, output rise and output fall. hdll has one state per group. Where an hd group has no `when` and several states, each table entry is written from the state with the largest delay at that entry, and its transition and ECSM waveform are taken from the same state.

A three-state output (einvp_2's Z, three_state `(TE')`) has three kinds of group. A combinational group keeps only the side states that leave the driver on, so A to Z runs with TE high. An enable group (hd `three_state_enable`, hdll `three_state_enable_rise` when `(!A)` and `three_state_enable_fall` when `(A)`) takes every side state in which the related pin alone turns the driver on, and each state gives one edge arc: TE rises, and Z leaves the rail opposite the function's level. Z is held at that rail by an ideal source through a switch until 25 ps, half way to the input edge, and then floats with the driver off until TE turns it on. A disable group (hd `three_state_disable`, hdll `three_state_disable_rise` when `(A)` and `_fall` when `(!A)`) gives one edge arc per state with TE falling. Liberty names a disable's edge by the level the output leaves, so `rise` is 0 to Z (A high) and `fall` is 1 to Z. A `_rise` or `_fall` type keeps only that output edge, and the group writes only its own edge's tables. Every timed output is checked to start within 0.02 of the supply of the rail its edge leaves, or the session fails (ThreeState.OutputMustStartAtTheRailItsEdgeLeaves holds the check, at a level just inside and just past the margin and at the wrong rail).

## Measurements

The input is a straight ramp between the rails. Its full length is the Liberty slew times the slew derate over the span of the slew thresholds (hd 1.0 / 0.6, hdll 0.75 / 0.6 of the index value). From every point we take:

| figure | definition |
|---|---|
| delay | input threshold crossing to output threshold crossing (50 % and 50 % in both libraries) |
| transition | time between the slew thresholds (20 and 80 %) over the slew derate |
| ECSM | times of the output crossing 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95 and 0.98 of the supply, from the input threshold crossing |

Output crossings use the last crossing in the edge's direction, which skips the small opposite step that input coupling puts on the output. A falling output lists the same supply fractions, reached in reverse order.

## Time step

Each point runs once, with its largest step chosen before its run: a twentieth of the ramp, or a four-hundredth of the run where that is longer, and no more than a fortieth of the output edge expected there, so that the 10 to 90 % edge holds at least forty steps. The expected edge is the one measured at the nearest point below (slew and load both no larger, distance the sum of the log ratios) among the arc's points already run, in this session or an earlier round; at equal distance the shorter of two known edges. Each sweep runs its points in order of slew, then load, and its first point, at the smallest of both, has none below and expects a 4 ps edge (a 0.1 ps step). Where the measured edge proves shorter than forty of the steps taken, the point runs a second time with the step at a fortieth of it; build/char/report.CORNER.json counts these per cell (run_again). Without such a step the transitions of a slow ramp into a small load come out long: a run of extracted hd inv_1 at tt_025C_1v80 on 2026-12-19 (slew 0.467 ns, load 1.23 fF, output falling) gave 79.3 ps with the step at a twentieth of the ramp against 71.9 ps with it at a thousandth.

A timing run ends where its output has passed 0.99 of its swing (ngspice's `stop when`), or, if it never does, at its stop time, 1 ns past the ramp plus 80 ps per fF of load. The log reader accepts the interruption that follows such a stop condition within four lines and no other. The condition holds only before the last thousandth of the run: one met at a run's last point leaves a pause pending, and the next run is interrupted at its first point. This was seen on hd buf_1 at ss_n40C_1v28 in a run of the longer-run check built without that clause (2026-12-20), where the next point's run held one sample and its measures failed; StepChoice.StopConditionAtTheLastPointLeavesTheNextRunWhole runs the sweep template on a follower whose output passes its stop level only at the run's last point, and holds that the second point runs whole with the clause and fails without it.

Before a point is measured, its sweep checks that the output's last sample has passed the last ECSM fraction (0.98 of the supply for a rising output, 0.02 for a falling one). Where it has not, the point runs again with twice the stop time and the same largest step, at most three times. A point still short after that fails the session, and the error names the arc, the point, its slew and load, and the four stop times. Without this check the 0.98 crossing of hd buf_1 at ss_n40C_1v28 (slew 10 ps, load 9.39 fF) was missing at the first stop time, and the failed `meas` stopped the session (a char run of our build of f641b30, 2026-12-20). A capacitance run has no stop condition and integrates its charge to the end of its last run, and it is checked and run longer in the same way. build/char/report.CORNER.json counts per cell the timing points that ran longer (run_longer), their longer runs (longer_runs) and those of the capacitance sweeps (capacitance_longer_runs). The char step prints them where there are any. doc/reports/corners.md gives them for buf_1 and inv_1 at the 19 points that hdll lacks.

Unit tests: LongerRuns.OneTwoAndThreeLongerRunsPass runs a stand-in for hd inv_1 (Y is VPWR less A through 1 Mohm, tests/cases/step/inv_1_standin.spice) at loads that need none, one, two and three longer runs. It holds the count of each, and holds each transition to ln 4 R C within 2 %, so the figures come from the longest run. LongerRuns.PointThatNeedsFourFailsWithItsNameAndStopTimes needs four and fails with the arc, the point and four stop times, each twice the one before. LongerRuns.CountReadBackOnlyAsAWholeNumberUpToTheLimit reads the count back only as a whole number from 0 to 3.

Unit tests: TimeStep.HalvedStepMovesDelayLittle and TimeStep.HalvedStepMovesEcsmCrossingsLittle hold the delay, the transition and every ECSM crossing at two points of hd xnor2_1 to 0.5 ps or 0.5 % when every step is halved; StepChoice.EdgeJustUnderFortyStepsRunsAgain runs the sweep template on a follower whose edge is exactly 0.8 of the ramp, with the expected edge 0.1 % long (a second run) and 0.1 % short (none); StepChoice.NeighbouringEstimateInBothOrders takes the neighbour's edge from a shorter and from a longer edge; the StepChoice plan tests pick the nearest point below, and the shorter known edge at equal distance in both orders.

## Grid refinement

Each timing group has its own index, and every table of the group (cell_rise, cell_fall, the transitions and the ECSM waveforms in them) carries it as its own index_1 and index_2, which Liberty allows in place of the template's; the header holds one lu_table_template per index size in use, because ABC needs a table's sizes to match its template's. Every group starts from the kit's grid. A round runs, for each edge arc of the group, the grid, the midpoint of every slew interval at every load and of every load interval at every slew, and the centre of every grid cell (both midpoints at once), that the arc has not run yet. A point that one group needs is run and written for that group's arcs only.

Every written quantity is checked at those unseen points against bilinear interpolation of the table on the group's grid: the delays, the transitions, and the crossing time of each of the 13 supply fractions of the ECSM waveforms, rise and fall, each in the side state that the table holds there. The bound is the specification's 5 % or 2 ps of the simulated value. A single-axis midpoint that misses by more than half the bound joins its axis of the group's index. A cell centre that misses by more than half the bound adds one axis only: the one whose two neighbouring single-axis midpoints (of the same quantity) miss more, the slew axis on a tie. The round repeats, at most four rounds: with three, hd nand2_8 at tt_100C_1v80 ended at 1.04 of the bound (the 0.98 crossing of a falling output at slew 0.969 ns, load 364 fF) in a trial char run of the CI sample on 2026-12-20 (the sources of 94094a1 with three rounds, 4 jobs), and with four it ended at 0.50 (the clean-clone run at 94094a1). The unseen points of the final grid are never table entries; the worst error there, over every kind, is the cell's unseen-point figure, and build/char/report.CORNER.json gives it per kind (delay, transition, ECSM) with its point, and each group's index and points. A cell whose figure exceeds the full bound is not written, and the char step prints it as LEFT OUT with its error.

## Pin capacitance

Input capacitance is the charge drawn from the pin's source over one full ramp divided by the supply, with the output switching in the pin's first sensitising side state, at the middle slew of the grid and the smallest load. Rising and falling ramps give rise_capacitance and fall_capacitance, and capacitance is their mean. An input whose first arc turns a three-state driver on and off (einvp_2's TE) takes both ramps in its enable arc's side state over a run of fixed length (decks/charge.sp): the rising ramp enables Z from its held rail into the smallest load, and the falling one releases it. The charge holds the Miller charge of the switching output, so it overstates the load of an input whose gate does not switch, and whole paths through such nets fail the specification's 10 %.

## Three-state outputs

The off-state capacitance of Z is measured before any timing round. With TE low, an ideal source ramps Z through the closed hold over the middle slew of the grid, rising and falling, in each state of A, and the charge it delivers over the supply is the capacitance of that edge and state. The deck's own load is set to zero for these runs. Z's rise_capacitance and fall_capacitance are the larger of the two A states (A low, where the open PMOS of A adds its internal node), and capacitance is their mean. In the clean-clone run of .ci/run at 1ec23d6 (2026-12-21, 6 cores) they were:

| library | corner | rise_capacitance | fall_capacitance | kit's capacitance |
|---|---|---|---|---|
| hd | tt_025C_1v80 | 4.836 fF | 4.362 fF | 2.437 fF |
| hd | tt_100C_1v80 | 5.228 fF | 4.751 fF | 2.543 fF |
| hdll | tt_025C_1v80 | 5.195 fF | 4.650 fF | 2.564 fF |
| hdll | tt_100C_1v80 | 5.610 fF | 5.038 fF | none shipped |

The whole-swing charge is not the load that a switching bus sees at its delay threshold: an off driver with A low takes most of it after a rising bus has passed 50 %, so whole paths through such a bus fail the specification's 10 %.

Z's load index is the total net capacitance, its own pin capacitance included (design review R1), because OpenSTA adds the driver pin's capacitance to the net it drives. A deck therefore loads Z with the index less the written capacitance of the output's edge (rise_capacitance for a rising Z), and an index at or below that capacitance is an error. Our capacitance is about twice the kit's, so the kit's own first index values (2.937 fF in hd, 3.064 fF in hdll) leave no load outside the pin. Z's groups therefore start from the kit's loads outside the pin (its index less its capacitance, 0.5 fF to 92.7 fF in hdll) plus the larger of our two edge capacitances, and refinement grows that index as any other. ECSM waveforms and any lookup on Z use this total. ThreeState.DeckLoadIsTheIndexLessThePinCapacitance holds the rule, with an index just below the capacitance and one equal to it failing, and ThreeState.LoadRuleOnTheShippedIndexOfBothLibraries holds the restated index on the shipped einvp_2 tables of both libraries.

signoff's arcs check loads Z with the whole index (its decks set the load capacitor to the index value), so its runs see Z's capacitance twice. In the clean-clone run at 1ec23d6, 24 of its 32 einvp_2 delay and slew items failed in hd and 29 of 32 in hdll, every one with its ngspice slower than the table. Read at the index plus Z's written capacitance of the edge, our tables matched its ngspice figures within 0.1 % (hd) and 0.2 % (hdll) at the median and 2.8 % and 2.5 % at worst, over all 32 items of each (a comparison made once from its report.json, not a committed check). These items stand in signoff/pending as 'tool:' rows, so both runs end in SIGNOFF OPEN, and Figures.ThreeStateTablesAgainstSecondSimulation stands in with Z loaded by the rule.

signoff's reference check compares tables at equal index, where the two libraries' Z capacitances stand for different loads outside the pin. In the same run, einvp_2's own median error there was 12.05 % (hd tt_025C_1v80), 12.58 % (hd tt_100C_1v80) and 13.56 % (hdll tt_025C_1v80), and 2.99, 3.47 and 3.80 % at equal outside load (doc/reports/three-state-load.md). The library medians that the check gates stayed within 10 %: 7.89, 8.83 and 8.48 %, against 5.81, 6.06 and 5.80 % for the CI sample without einvp_2 (doc/reports/kit-consistency.md).

### Disable delay

A disable lets Z go, and the kit's disable delays do not depend on load, so Z is held by an ideal source (the hold's switch closed at 0.01 ohm) for the whole run, and no load takes part. The source holds Z at the rail opposite the level the driver holds it at (1.8 V for a low Z, 0 V for a high one), so the driver's current into it is largest. The delay runs from TE's 50 % crossing to the last time that current crosses 0.08 of its value before the edge (decks/disable.sp). One run is made per slew, and every load of that slew takes its value. The run fails where the current at the start flows the wrong way for the edge or does not end below 0.08 of its start. A disable writes cell_rise or cell_fall only, with a scalar zero transition beside it, as the kit does, because OpenSTA warns of a timing group with a delay table and no transition.

The holding voltage and the fraction were chosen against the kit's disable tables of einvp_2 at tt_025C_1v80, both libraries, both edges and the kit's seven slews (28 entries). doc/reports/disable_scan.py runs the definition for two holding voltages (mid-supply and the opposite rail) and fifteen fractions from 0.05 to 0.5, and doc/reports/disable-scan.md gives every row. The opposite rail with 0.08 has the least median error, 11.6 %, and its worst entry is +30.5 % (hdll, Z leaving high, slew 1.5 ns). Our Z leaving high comes out 6 to 31 % slower than the kit at every slew, and Z leaving low between 13 % faster and 21 % slower, so no single fraction matches both edges of the kit's tables, which do not come from this definition. The nearest mid-supply row (0.09) has a median of 15.1 %. The written disable tables of the CI libraries give the same figures as the scan, within 0.08 %.

## Liberty

Each cell file holds the header of the library at the nearest shipped corner of the same process, with the library name, operating conditions, nom_ values and the supplies at the shipped voltage moved to the corner, then one cell. The cell keeps the kit's cell, pin and pg_pin attributes and names, timing_sense, timing_type, `when` and template names, and carries our tables. Power and leakage groups are not written yet. The ECSM waveforms sit in rise_transition and fall_transition as ecsm_waveform groups, one per grid point in index order.

The header is the kit's text with three changes: the corner moves in as above, the wire-load models and the kit's predriver are left out, and default_max_transition is rewritten. The table below lists every numeric attribute of a written header, read line by line from hdll buf_1 at tt_100C_1v80, whose header comes from the kit's hdll tt_025C_1v80 file. An hd header has no bus types and no predriver, and adds normalized_driver_waveform with its template driver_waveform_template.

| Attribute | Written (hdll, tt_100C_1v80) | Source |
|---|---|---|
| time_unit, voltage_unit, capacitive_load_unit | 1ns, 1V, (1, pf) | Read from the kit's header. Our measurements are scaled to these units. |
| leakage_power_unit, current_unit, pulling_resistance_unit | 1nW, 1mA, 1kohm | Copied. No value we write is in these units. |
| revision | 1.0 | Copied. It is the revision of the kit's library. |
| default_cell_leakage_power, default_leakage_power_density | 0 | Copied. We write no leakage, so every cell reads as zero leakage. |
| default_fanout_load | 1.0 | Copied. |
| default_input_pin_cap, default_inout_pin_cap, default_output_pin_cap | 0 | Copied. Every input pin carries its measured capacitance. Output pins carry none, so they read as 0. |
| default_max_transition | 1.5 | Ours: the largest input slew of the cells' delay and transition tables, written again at each merge. |
| operating_conditions: voltage, temperature | 1.8, 100 | The corner. |
| operating_conditions: process, and nom_process | 1.0 | Read from the kit's header of the same model corner. |
| nom_voltage, nom_temperature | 1.8, 100 | The corner. |
| voltage_map | VPWR and VPB 1.8, VGND and VNB 0 | A supply at the kit's nominal voltage moves to the corner's, the others are copied. |
| input_threshold_pct, output_threshold_pct (rise, fall) | 50 | Read from the kit's header. Delays are measured at these thresholds. |
| slew_lower_threshold_pct, slew_upper_threshold_pct (rise, fall) | 20, 80 | Read from the kit's header. Slews are measured between these thresholds. |
| slew_derate_from_library | 0.75 (hd: 1.0) | Read from the kit's header. Measured slews are divided by it. |
| lu_table_template del_1_N_M: index_1, index_2 | 1 to N, 1 to M | Ours for a refined grid. The kit's del_1_7_7 is copied. Both hold placeholders that every table's own index overrides. |
| lu_table_template constraint_3_0_1 and vio_3_3_1, power_lut_template: index_1, index_2 | 1 to 3, 1 to 7 | Copied placeholders. No table we write names them. |
| type bus4, bus8, bus16: bit_from, bit_to, bit_width | 3, 0, 4 and so on | Copied. No cell we write has a bus. |
| snps_predriver_ratio (hdll only) | | Dropped, with driver_model snps_predriver. Both describe the input driver of the kit's own runs, and ours use a straight ramp. |
| normalized_driver_waveform and its driver_waveform_template (hd only): index_1, index_2, values | the kit's ramp table | Copied. It is a linear ramp whose full swing takes the slew divided by 0.6, which is the ramp our testbench applies for hd. |
| wire_load Small, Medium, Large, Huge: capacitance, resistance, slope, fanout_length | | Dropped. These are the kit's tables. |
| default_wire_load, default_wire_load_mode | | Dropped with the groups they name. |

Other shipped headers that can be the nearest one carry more of the kit's numbers, and these are copied too: clk_width (hd ss corners), and input_voltage and output_voltage groups with noise levels at the kit's own supply (hd ff_n40C_1v95 and ss_n40C_1v60), which the cells' pins name. The default_max_transition of the hd ss headers is 5 or 10 ns while our grids end at the kit's tt_025C_1v80 slew of 1.5 ns, which is why it is ours.

`fawave merge` joins per-cell files of one library and corner. It refuses:
- a file that is missing or does not parse;
- a table value (values, index_1, index_2, including ECSM waveforms) or a cell's area or capacitance that is not a number, naming the file and the line;
- a cell that appears twice, naming both files and lines;
- headers that differ, listing each attribute or group that differs with both values and both files' lines.

Headers are compared after their lu_table_template groups, wire-load models and default_max_transition are set aside. Templates of the same name must agree and the others are joined, because a refined grid brings its own template.

## Checks of written figures

signoff simulates the delay and slew tables again, on and between grid points, and compares pin capacitance roughly. The figures it does not simulate are checked by build/fawave_figure_tests against a second simulation of hdll xnor2_1 (and, for the probe points of design review T2, nand2_8) at tt_100C_1v80, which tests/check.sh runs after characterisation. The second simulation uses a fixed 0.05 ps step and finds crossings and charge from the written waveform.

The three-state output Z of hdll einvp_2 is checked the same way, in decks of its own (tests/cases/figures/three_state.sp and off_state.sp) on a fixed 0.2 ps step. signoff loads Z with the whole index, which counts Z's own capacitance twice, so these decks stand in for its arcs check on Z. They load Z with the index less Z's written capacitance of the output edge, and an enable run starts from Z set by `.ic` with TE low rather than from the characterisation's hold.

| figure | point | tolerance |
|---|---|---|
| ECSM crossing times, rise and fall | first timing group, grid point (3, 3) | 1 % or 0.5 ps |
| unseen-point figure, whichever kind is worst (delay, transition or an ECSM fraction) | the reported worst unseen point | 0.25 ps plus 25 % |
| ECSM crossing time interpolated from the written waveforms, 0.9 of a rising and 0.1 of a falling output | first timing group, centre of its last slew and last load interval | 1.2 times the specification's bound (the written waveforms match the second simulation within 1 %); the test also shows that doubled or halved times and the other edge's waveform miss it |
| ECSM crossing time at 0.98 of a falling output, interpolated from the written waveforms | the two points that an outside probe found over the bound (design review T2) | the specification's bound |
| pin capacitance of A, rise and fall | middle slew and smallest load of the shipped grid | 2 % |
| off-state capacitance of Z, rise and fall, the larger over A states | middle slew of the shipped grid, Z ramped by an ideal source with TE low | 2 %; the test also shows that doubled or halved values and a charge taken with TE high miss it |
| disable delay of Z, rise and fall | fourth slew that both disable grids hold, against the characterisation's own run with the largest step halved | 0.5 % or 0.5 ps |
| delay and transition of the combinational and both enable groups of Z | a middle grid entry, a middle cell centre and the smallest load of the middle row | the specification's bound; the test also shows that Z loaded with the whole index misses it at the smallest load |

Two planted faults in the ECSM writer, times scaled by 1000 and rise and fall waveforms swapped on xnor2_1, are [[fault]] entries of signoff/hdll.toml. Each is caught by the ECSM figure check after tests/faults/ecsm_check.sh rebuilds fawave and writes the cell again, with its arc sweeps read from the cache. A fault's copy compiles only what its patch touches: `make build` compiles through ccache with its cache in build/ccache and paths taken relative to the project (CCACHE_BASEDIR), and tests/faults/build.sh builds the copy in a folder at the same depth as build/ with the copied cache, so every other file is a cache hit. Only the unit tests carry the source tree's path in a define, so the product's compile lines are the same in any copy. ccache also hashes the locale variables (LANG, LC_ALL, LC_CTYPE, LC_MESSAGES), and signoff runs a fault's command in another environment than CI's build, so both builds set all four to C: in a 2-core CI run at f7bfb90 started with `env -i`, whose build had no LANG and whose fault copies had one, every fault build compiled all 22 files again and the fault runs took 785 s.

## CI budget

The CI budget is counted for 2 cores, because a CI machine may have no more, and the whole of .ci/run must close within the specification's 60 minutes: build, unit tests, extraction, characterisation, both signoff runs with their fault copies, and the benches to come. The figures below are from clean-clone runs held to two cores (`CI=true taskset -c 0,1 bash .ci/run`, empty HOME): at f7417d0, before every written table was checked at cell centres, at 94094a1, after, at 4fae4d8, after the command-line and cache tests, at 2483a6b, after the longer runs and split sweeps, at f2a0bae, after the noise benches and their faults, at c54e12e, after the kit-consistency study, at 1ec23d6, after einvp_2 joined the CI sample, and at d13cf3f, after the run-safety work (the last five started with `env -i`; at 4fae4d8 nothing else ran on the machine, at 2483a6b a char run and at f2a0bae builds, unit tests and noise runs were held to the other six cores, at c54e12e only the report generator and short tests ran beside it, on the other six cores, at 1ec23d6 a whole .ci/run of the same commit ran on the other six cores for its first 21 minutes, and at d13cf3f only short builds and unit tests ran beside it); doc/reports/first-cells.md has every step's time of the run at 94094a1 and doc/reports/cost.md the run before f7417d0.

| item | at f7417d0 | at 94094a1 | at 4fae4d8 | at 2483a6b | at f2a0bae | at c54e12e | at 1ec23d6 | at d13cf3f |
|---|---|---|---|---|---|---|---|---|
| edge arcs, CI sample over 2 libraries and 2 corners | 64 | 64 | 64 | 64 | 64 | 64 | 88, with einvp_2 | 88 |
| transients per edge arc | 247 (the plan assumed about 153) | 682 | 682 | 682 | 682 | 682 | 697 | 697 |
| transients | 15,810, of which 458 (2.9 %) ran a second time | 43,628, of which 1,005 (2.3 %) | 43,628, of which 1,005 | 43,628, of which 1,005; none ran longer, and no arc round passed 804 points | 43,628, of which 1,005 | 43,628, of which 1,005 | 61,356, of which 1,142 (1.9 %); einvp_2's 17,728 | 61,356, of which 1,142 (1.9 %) |
| sessions, each one model load of 4.7 to 6.5 s | 35 | 54 | 54 | 54 | 54 | 54 | 73 | 74 |
| session time, one thread each | 780 s, 0.049 s a transient with loads | 1,821 s, 0.042 s | 2,463 s, 0.056 s | 2,479 s, 0.057 s | 2,029 s, 0.047 s | 2,388 s, 0.055 s | 3,273 s, 0.053 s; einvp_2's 811 s | 3,373 s, 0.055 s |
| build step | | | 282 s | 236 s | 225 s | 290 s | 238 s | 345 s |
| unit tests | | | 104 s | 123 s | 135 s | 152 s | 142 s | 185 s |
| char step on 2 cores | 393 s | 926 s | 1,260 s | 1,255 s | 1,037 s | 1,212 s | 1,646 s | 1,697 s |
| figures step | 35 s | 74 s | 166 s | 111 s | 155 s | 180 s | 202 s | 181 s |
| rerun step (after figures) | | | | | | | | 31 s |
| noise bench inside signoff-hd and signoff-hdll (spec check, beside the others) | | | | | 22 s and 18 s | 26 s and 24 s | 28 s and 19 s | 21 s and 18 s |
| planted-fault runs inside signoff-hdll | 65 s | 87 s | 124 s | 95 s | 158 s | 212 s | 161 s | 202 s |
| whole .ci/run on 2 cores | 721 s (12.0 min) | 1,270 s (21.2 min) | 1,988 s (33.1 min) | 1,862 s (31.0 min) | 1,777 s (29.6 min) | 2,134 s (35.6 min) | 2,471 s (41.2 min) | 2,721 s (45.4 min) |

The run at 4fae4d8 simulated the same 43,628 transients in the same 54 sessions as the run at 94094a1, with the same decks, and its ngspice sessions took 35 % longer for them, so a repeat of one CI run can differ by a third on this kind of machine. The budget is therefore counted from the slower run. The command-line tests added at 4fae4d8 run the program on bad inputs, and two of them run ngspice (Cli.OutputThatNeverCrossesNamesCellArcPointAndCorner and Cli.ExtrapolatedLeftOutCellExitsOneAndMustBeListed, 15 and 20 s on one core with the other cores loaded); with the other new tests they add about 47 s of one core to the unit tests. The sweep tests added at 2483a6b run a stand-in cell in three sessions (SweepSplit.NineHundredAndNinetyNinePointsRunInTwoSweepsOfOneSession 34 s, the two LongerRuns runs 12 and 11 s, one core each in that run), 57 s of one core, and the unit-test step grew by 19 s. With the deck's new lines (the stop-time check and the sweep offset), session time over the same transients was 0.6 % above that of the run at 4fae4d8, well inside the third by which two runs can differ.

The transients per edge arc grew 2.8 times, below the 3 to 8 that design review T1 expected, with each group growing its own index and a failing cell centre adding one axis. The figure check of the probe points (Figures.ProbePointsOfTheUnseenRepair, added after 94094a1) took 34 s more on one core, run alone on the libraries of the 2-core run at 94094a1. The noise work of f2a0bae added four costs. The cell-noise unit tests run three ngspice sessions of one transistor (OneTransistor.*, 9 s each in that run), and the unit-test step grew by 12 s. Figures.JitterSlopeAgainstDirectTransient took 16.5 s. The noise bench runs `fawave noise --check` once per corner in each signoff configuration, three ngspice sessions each, and its spec check took 22 s in signoff-hd and 18 s in signoff-hdll beside the other checks, which end later. The two noise faults each rebuild fawave in their copy and run the bench at both corners, and the fault runs grew from 95 to 158 s. The char step ran the same transients 17 % faster than at 2483a6b, well inside the third by which two runs can differ, so the whole run came out shorter. Counted from the slowest run (4fae4d8, 1,988 s) with the 19 s of 2483a6b and about 130 s for the noise work (12 s of unit tests, 16.5 s of figures, 63 s of fault runs, and the 40 s of bench time counted as if it ran alone), about 24.4 minutes are left for einvp_2, the remaining pairs, playback and the path checks. A step that outgrows its share is a finding.

The kit-consistency work of c54e12e added two unit tests, Cli.PointLoadsTheModelFileGiven (9.4 s of one core in the 2-core run at c54e12e, one ngspice session) and the Python test of the study's generators (0.3 s), and nothing else to CI. That run simulated the same 43,628 transients in the same 54 sessions as the run at f2a0bae, and its session time was 18 % longer for them, inside the third by which two runs can differ. At 2,134 s it is now the slowest whole run, with every part built so far, so about 24.4 minutes are left, counted from it.

einvp_2 joined the CI sample at 1ec23d6. Its four cells ran 17,728 transients in 811 s of session time, one thread each, and the char step grew by 434 s on 2 cores. Its three figure checks (Figures.OffStateCapacitanceAgainstSecondSimulation, Figures.DisableAgainstHalvedStep and Figures.ThreeStateTablesAgainstSecondSimulation) took 60.6 s on one core, run alone on the trial libraries before the CI run, and the figures step grew by 22 s. ThreeState.EnableStartingAtTheWrongRailIsCaught runs one ngspice session of einvp_2 (23 s of one core), and the unit-test step came out 10 s shorter than at c54e12e, inside the third by which two runs can differ. signoff simulates einvp_2's 32 arcs items in each configuration beside the others. The whole run took 2,471 s, 337 s more than at c54e12e, and it is now the slowest, so about 18.8 minutes are left for the remaining pairs, playback and the path checks, counted from it.

The canonical extraction of a21f937 added two costs. The ctest test extract runs Magic six times (12.2 s on 2 cores run alone, 20.5 s inside `ctest -j2`), and the unit-test step took 205 s against 195 s without it. Figures.FreshExtractionReadsEverySweepFromTheCache took 10.4 s on 2 cores, about 4 s of it the extraction and about 5 s reading and checking the 7 cache entries of hdll inv_1 (9 MB of logs), in a figures step of 290 s. Both were run under `taskset -c 2,3` at a21f937, the figures after `make char SET=ci JOBS=2 CHAR_FLAGS=--fresh LISTED_IN=signoff/pending` (1,507 s) and `make merge`.

The run-safety work (d13cf3f) added these to CI, each measured on 2 cores:

| test | cost |
|---|---|
| Signals.*, Programs.*, MergedReport.*, LeftOutCli.*, ResultFolders.* and make_targets (unit tests, stand-ins for ngspice and for char) | 5.5 s (`taskset -c 6,7`, run alone) |
| the tests of repeated values, printed units and the --jobs default | about 2 s inside `ctest -j2` |
| extract (six Magic runs and the canonical-text cases) | 12.2 s alone, 20.5 s inside `ctest -j2` |
| Figures.FreshExtractionReadsEverySweepFromTheCache | 10.4 s |
| rerun step: Rerun.InterruptedCharResumesFromTheCache (hd buf_1 with its own cache) and Rerun.LeftOutCellLosesItsEarlierFileAtThatCornerOnly | 41.7 s and 2.0 s alone (`taskset -c 0,1`), 31 s as the step of the clean-clone run |

The clean-clone run at d13cf3f took 2,721 s, 250 s more than at 1ec23d6 with the same 61,356 transients. Of that, about 70 s are the tests above. The build step grew by 107 s, with one more test program and four more test files to compile, and the fault runs by 41 s. The unit tests, the char step and the figures moved by +43, +51 and -21 s, inside the third by which two runs can differ. It is now the slowest whole run, so about 14.6 minutes are left for the remaining pairs, playback and the path checks, counted from it. A clean-clone run at b46a9c6 (its rerun test still on hd inv_1), held to cores 2 and 3 while `make lib` ran on four other cores for its first 19 minutes, took 3,209 s, which shows how much a loaded machine stretches the budget.

The kit's start-up file (design review MODE) was measured in a clean-clone run at 6af1ce5 held to two cores (`env -i`, empty HOME, `CI=true taskset -c 0,1 bash .ci/run`) while the kit-consistency study and the corners run used the other six. It was green in 2,138 s (35.6 min): build 281 s, unit tests 125 s, char 1,313 s, figures 205 s, rerun 26 s, signoff-hd 23 s and signoff-hdll 151 s with its fault runs (129 s). The char step ran the same 61,356 transients in 73 sessions (2,611 s of session time, against 3,373 s at d13cf3f), inside the third by which two runs can differ. The work added these to CI:

| test | cost |
|---|---|
| SpiceInit.*, RunSetup.*, Cache.InitTextIsPartOfTheKey and the mode report's test (unit tests; two runs of a stand-in ngspice) | 3.6 s in that run's ctest |
| the corners report's test and Compare.ScalarTablesCompareTheirOneValue, added after that run | 0.14 s and 0.01 s, alone on cores 0 and 1 |
| Figures.SlowCornerRiseUnderTheKitsStartUpFile (char of hdll inv_1 at ss_n40C_1v44 on 2 jobs, then two fixed-step runs of one point) | 38.6 s in that run's figures step, 52.4 s in the run at 9c757d4 |

A second clean-clone run, at 9c757d4 with nothing else running and the locked files' folder beside the clone so that signoff compared the lock, was green in 2,256 s (37.6 min): build 255 s, unit tests 122 s, char 1,367 s, figures 259 s (the slow-corner check 52.4 s of it), rerun 31 s, signoff-hd 27 s and signoff-hdll 179 s with its fault runs (154 s). The slowest whole run is still that at d13cf3f (2,721 s), so about 14.6 minutes are left, counted from it; the figure check and the unit tests above, at most 56 s, come out of them, which leaves about 13.7.

## Rules for parts not built yet

- Playback must check ECSM waveforms in the upper load columns too. The direct and the playback run add a capacitor at the driver output and take it into the ECSM lookup, and the checked points include points off the grid in both axes and in the last slew and load intervals.
- Playback and whole-path references must run in the side state that the table holds. Every side state's results are kept for this. `fawave noise` takes its jitter slope only from a timing group that holds the bias's own side state (doc/noise.md).
