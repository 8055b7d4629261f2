Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each finding below came with a failing case, and the figures in R1 to R10 are the reviewers' own. A second reading of the plan against the specification added C1 and C2, which were found by reading alone and have no simulation behind them yet. T1 comes from a later review of the changed plan; its figures are that reviewer's emulation. T2 comes from an outside probe of the written libraries; its failing figures are the probe's, and the figures that close it are from our runs named in the row. LIST-LIMIT, STOP-RETRY, GRID-SLOW and REF-SS come from a review of the plan for the corners off tt, run on the 52a2fe7 build; we repeated each failing case before the fix, and the figures that close them are from the run named in the row. STALE and SIGNAL come from a review of the run-safety plan on a copy of the CI tree at bbfac70; SIGNAL was confirmed by reading the session code of that build, which started ngspice through ``std::system``. MODE and STALE-MODE come from a review run at ad392df; the figures that close MODE are from our own runs named in its row.

Status is "covered" where the named test or run exists in this repository and passes, and "pending" where the part it concerns is not built. Pending findings also stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 30 22 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - einvp_2 at tt_100C_1v80: the timing index_2 of Z is the net capacitance including Z's own 2.54 fF, so a deck that loads Z with the index counts it twice and the first column runs 49 to 70 % slow.
     - high
     - Load a three-state output with the index less its measured off-state capacitance, and look ECSM and playback up at the total. Our capacitance on the extracted netlist is about twice the kit's (hd 4.84 against 2.44 fF at tt_025C_1v80), so the kit's first index values leave no load outside the pin; Z's index starts from the kit's outside loads plus our capacitance (doc/method.md, "Three-state outputs").
     - unit tests ThreeState.DeckLoadIsTheIndexLessThePinCapacitance and ThreeState.LoadRuleOnTheShippedIndexOfBothLibraries; Figures.ThreeStateTablesAgainstSecondSimulation, which loads Z with the index less its written capacitance; signoff's reference check on einvp_2 in the CI libraries. signoff's arcs check loads Z with the whole index, so its einvp_2 items stand in signoff/pending as 'tool:' rows with what was seen.
     - covered
   * - R2
     - A failed ``tran`` keeps the previous plot, so the next ``meas`` reads a stale waveform, a failed ``meas`` leaves an empty value, and ngspice still exits 0.
     - high
     - Any Error line, failed measure, aborted analysis or empty value fails the session. ``destroy all`` runs before each ``tran``, measurement names carry the point number, and nothing from a failed session is written.
     - unit tests Session.ErrorLineFailsTheRun, Session.EmptyMeasureFailsTheRun, Session.FailedSecondTranFailsTheRun on decks in tests/cases/session
     - covered
   * - R3
     - einvp_2 disable delays do not depend on load, and a pull resistor either fights the driver or adds nanoseconds of RC.
     - high
     - Measure disable with Z held by an ideal source, to a set fall of the driver current, chosen against the kit at tt_025C_1v80.
     - doc/reports/disable-scan.md, the choice of 0.08 of the starting current with Z held at the opposite rail against the kit's disable tables of both libraries at tt_025C_1v80; Figures.DisableAgainstHalvedStep; unit test ThreeState.DisableDelayFromTheHoldingCurrent. signoff's arcs check does not simulate three_state_disable (its own note), so no signoff run covers these tables.
     - covered
   * - R4
     - Without the drain and source resistors of rdsmod 0, nfet_01v8 at w = 0.65 um shows 172.8 uS against 168.07 uS from ngspice .ac, so the 1 % gain check fails.
     - high
     - Stamp the resistors from rsh, nrd and nrs with their internal nodes and thermal noise.
     - OneTransistor.TerminalAdmittancesAgainstAc: every terminal admittance within 1 % of the largest entry of its column from 1 kHz to 10 GHz (5.9e-5 % in its run at 93ca4ea), and more than 2 % off without the resistors (2.90 % there); the gain row of the noise benches (doc/reports/noise.md)
     - covered
   * - R5
     - ABC cannot map onto a library without an inverter, or onto xnor2_1 and einvp_2 alone.
     - high
     - Characterise the inv_1 and buf_1 support pair with every library, and make the CI sample xnor2_1, nand2_8, inv_1 and buf_1.
     - sta/check_libs.sh in make check, which maps the comparator on each merged library and reads it back into OpenSTA; tests/mapping_test.sh for the checker itself
     - covered
   * - R6
     - hd writes one group per input and sense with no ``when`` where hdll writes one per side state, so hdll's layout used for hd compares each state with the kit's slowest one.
     - medium
     - Read each library's layout from its own shipped file, and where it has no ``when`` write the slowest side state at each entry.
     - unit tests Arcs.XnorTwinsInTheirOwnLayouts, Arcs.HdGroupWithoutWhenKeepsEverySideState, SlowestSideState.UnequalValuesInBothOrders; signoff reference at tt_025C_1v80 on both libraries
     - covered
   * - R7
     - ngspice .noise reports amplitudes unless ``set sqrnoise`` is given, so a channel density read as power is 4.5e11 times too large.
     - medium
     - ``set sqrnoise`` in every noise deck.
     - OneTransistor.ChannelDensityBetweenOneAndThreeTimesFourKTgm (1.42 times 4kT gm in its run at 93ca4ea); the density row of the noise benches
     - covered
   * - R8
     - The hdll CDL names nfet_01v8 on M cards with topography=normal, which ngspice rejects.
     - medium
     - Convert the CDL to SPICE subcircuit calls with the ``sky130_fd_pr__`` prefix and without the CDL-only parameters. The stress parameters sa, sb and sd are dropped too, because the kit's SPICE and the extraction leave them at the model default. Kept, they moved hd xnor2_1 into 5 fF at tt_025C_1v80 from 60.8 to 65.3 ps falling and from 144.3 to 125.7 ps rising (a run on 2026-12-19 against the kit's SPICE).
     - CDL unit tests (devices equal to the extraction, simulation of the converted hdll xnor2_1)
     - covered
   * - R9
     - The first CI budget mixed core counts and left out model loads.
     - medium
     - Count the budget for 2 cores from measured transient and session rates, and print each CI step's time.
     - the step times printed by tests/check.sh; doc/reports/first-cells.md
     - covered
   * - R10
     - The band integrator gives kT/C 5.5e-4 low in power at 20 points per decade, where the reference document's own test holds 1e-9.
     - low
     - Recompute the document's cases with its own substitution, and test the integrator apart against closed forms.
     - Solver.KtOverCForEveryResistance (substitution, 64 midpoints, 1e-9); Band.ExactOnAFlatSegmentAndPowerLaws (1e-12); Band.SinglePoleWithinItsMeasuredError (measured -5.52e-4 in power at commit 05c05b4, doc/reports/solver.md; bound -6e-4)
     - covered
   * - C1
     - Playback drives only receiver input capacitance (at most about 20 fF), so ECSM waveforms in the upper load columns are never read, and a writer fault there would pass every playback row.
     - medium
     - Playback must add a capacitor at the driver output in the direct run and in the ECSM lookup, and check points off the grid in both axes, including the last slew and load intervals.
     - playback bench
     - pending
   * - C2
     - Where an hd group has no ``when`` it holds the slowest side state only, yet the noise bias, playback and path references may run another state. For hd o22ai_2 the states of A1 differ by up to 18.7 ps.
     - medium
     - Keep each state's results, take the jitter slope from the noise bias's own state, and run playback and path references in the state that the table holds.
     - noise, playback and path benches on hd o22ai_2; ``fawave noise`` stops on an hd group without ``when`` that holds several states (doc/noise.md), which signoff/pending lists
     - pending
   * - T1
     - A second review of the refinement plan (every written table checked at cell centres) emulated it on two arcs of extracted hd xnor2_1 at tt_025C_1v80: the points per arc grew from 193 to 1,519, mostly for the 0.98, 0.95 and 0.9 ECSM fractions. At that growth the CI sample would outrun 60 minutes on 2 cores, because each point ran twice (the fine run started again at t = 0), a round was one session whatever the free workers, and each planted fault's copy compiled fawave from nothing.
     - high
     - One transient per point with its largest step set from the edge measured at a neighbouring point, and a second run only where the point's own edge proves shorter than forty steps; each timing run stops at 0.99 of the output swing. A round's arcs are dealt over the workers free at that moment, with a cache entry per arc sweep so a hit needs no particular split. Fault copies compile through ccache and build only what the patch touches. CI is timed on 2 cores with taskset. The index per timing group and the one-axis growth of a failing centre belong to the unseen-point repair.
     - StepChoice.EdgeJustUnderFortyStepsRunsAgain, StepChoice.NeighbouringEstimateInBothOrders, TimeStep.HalvedStepMovesEcsmCrossingsLittle, RoundSplit.EightArcsOnThreeWorkersAsOnOne; the 2-core clean-clone run in doc/reports/first-cells.md; the speed-up and the fault builds in doc/reports/cost.md
     - covered; the grid rules with T2
   * - T2
     - An outside probe of the CI libraries at c301157 (hdll, tt_100C_1v80) interpolated the written ECSM waveforms at points no table had seen and simulated them on a fine step. hdll xnor2_1 B rise, Y fall, A = 0 missed by 1.69 of the bound (slew 1.288 ns, load 33.8 fF, fraction 0.98: table 28.39 ps, direct 31.76 ps); xnor2_1 A rise and nand2_8 A rise missed by 1.47 and 1.34 in the last slew and load intervals. A random draw of 192 points over the CI sample found 33 of 5,760 comparisons over the bound, all ECSM crossings, worst 2.25 (hdll nand2_8 A rise, B = 1, slew 1.285 ns, load 309 fF, fraction 0.98: table -25.86 ps, direct -21.36 ps). Refinement and the unseen-point figure looked only at the delay and transition tables, at midpoints of one axis at a time.
     - high
     - Each timing group keeps its own index, carried by each of its tables. Refinement and the unseen-point figure cover every written table, the crossing time of each ECSM fraction included, at every single-axis midpoint and every cell centre; a failing centre adds only the axis whose neighbouring midpoints miss more. Four rounds at most. A cell whose figure misses the bound is left out.
     - UnseenPoints.EcsmFractionJustPastHalfTheBoundAtACellCentreJoinsTheIndex, UnseenPoints.FailingCentreAddsTheAxisWhoseMidpointsMissMoreInBothOrders, UnseenPoints.WorstPickAcrossKindsInBothOrders, Merge.TwoGroupsOnTheirOwnGridsReadBack, Figures.EcsmAtLastCellCentreAgainstSecondSimulation; Figures.ProbePointsOfTheUnseenRepair holds the probe's two named points to the bound against a 0.05 ps fixed-step simulation (on the libraries of the 2-core clean-clone run at 94094a1: xnor2_1 31.400 ps against 31.677 ps, 0.14 of the bound; nand2_8 -21.753 ps against -21.359 ps, 0.20); the 2-core clean-clone run at 94094a1 in doc/reports/first-cells.md
     - covered
   * - LIST-LIMIT
     - ngspice's ``set`` takes 998 words; a list of 999 prints "set: too many args." and leaves the variable undefined. At ss_100C_1v60 the refined rounds of hd inv_1 rendered two 1,016-point sweeps and the session failed with "loads[$i]: no such variable".
     - high
     - A sweep holds at most 900 points; an arc with more in a round runs as several sweeps of one session, each planning its steps from its own points, with the arc's point numbers kept. The log reader fails a session on "too many args".
     - SweepSplit.NineHundredPointsHoldOneSweepAndNineHundredAndOneTwo, SweepSplit.ListPastWhatSetTakesFailsTheSession, SweepSplit.NineHundredAndNinetyNinePointsRunInTwoSweepsOfOneSession; char of buf_1 and inv_1 at the 19 points hdll lacks, doc/reports/corners.md
     - covered
   * - STOP-RETRY
     - At ss_n40C_1v28 (hd) and ss_n40C_1v44 (hdll) the 0.98 crossing is not reached within the sweep's stop time; the failed ``meas`` writes an Error line and fails the session before any retry (hd buf_1, slew 10 ps, load 9.39 fF, repeated on our build of f641b30).
     - medium
     - Before measuring, check the output's last sample against the last ECSM fraction and run the point again with twice the stop time, three times at most; a point still short fails the session naming arc, point and stop times. The stop condition holds only before a run's last thousandth, because one met at the last point left a pause that interrupted the next run at its start (seen on hd buf_1 at ss_n40C_1v28 once the retry let the session go on).
     - LongerRuns.OneTwoAndThreeLongerRunsPass, LongerRuns.PointThatNeedsFourFailsWithItsNameAndStopTimes, Cli.OutputThatNeverCrossesNamesCellArcPointAndCorner; char of buf_1 and inv_1 at the 19 points hdll lacks, doc/reports/corners.md
     - covered
   * - GRID-SLOW
     - Starting a missing point off tt on the tt_025C_1v80 grid (hdll xnor2_1 to 1.5 ns) while the cell at ss_100C_1v60 writes transitions up to 2.46 ns sends the next stage's lookup past the index.
     - medium
     - Take the groups and starting grid from the nearest shipped point of the same model section (the code's rule, stated in the plan), and report every written transition above the largest slew of the cell's index.
     - largest_transition and largest_slew in build/char/report.CORNER.json and the char step's line; their columns in doc/reports/corners.md
     - covered
   * - REF-SS
     - hd xnor2_1 at ss_100C_1v60 lay at a median of 10.3 % from the kit's table (3,736 entries), one-signed (cell_fall -20.6 %), while signoff's arcs check passed 34 of 34 and the cell is at 1.75 % at tt_025C_1v80. At ff_n40C_1v95 hd xnor2_1 and inv_1 reached 14.8 % the other way. A slow set held to the kit would fail on every landing, and a missed median cannot be pending.
     - high
     - Measure the kit's offset at every shipped point off tt before any corner set is adopted, mark a shipped corner unlike the kit only with its measured offset as the reason, in the locked limits, and never widen the median.
     - the kit-consistency study, tools/kit_study.sh and doc/reports/kit-consistency.md, made again with the kit's start-up file on 2026-12-21: every shipped point off tt but hd ff_100C_1v95 (9.64 %) misses the 10 % median with the CI sample (hd 11.2 to 19.0 %, hdll 15.7 and 12.8 %), the offset of each point is in its last table, and signoff's arcs check passes every item at every point, 70 of 70 at hdll ss_n40C_1v44, where the study made without the mode had failed 28 of 70 (MODE; doc/method.md, "Kit consistency off tt")
     - covered by the study; the locked limits of the slow and pvt sets are written from its table in the corner work
   * - STALE
     - With ``rm -rf`` gone from ``make char`` and a merge of every cell on disk, a local ``make lib SET=full`` followed by ``make check`` merges eight cells a corner and signoff stops with "1 cells of the lib are not in library.cells"; a cell that a rebuild leaves out keeps the file of an earlier passing run and is merged while signoff/pending lists it as left out.
     - high
     - ``make char`` no longer removes lib/ or build/char; char replaces the per-cell files of the cells and corners it runs and their entries in build/char/report.CORNER.json, and removes the earlier file of a cell it leaves out. ``make merge`` names exactly the files of the set and passes char's report, so ``fawave merge`` skips a cell the report lists as left out and fails on any other missing file. ``fawave left-out --cells`` judges only the set's cells.
     - make_targets (tests/make_test.sh: a char of one cell and corner keeps another corner's and another cell's files and reports; a merge with an extra cell's file and a stale file of a left-out cell takes exactly the set less that cell; a missing cell and a missing report fail), MergedReport.RunReplacesOnlyItsOwnCells, LeftOutCli.OnlyTheSetsCellsAreChecked, Rerun.LeftOutCellLosesItsEarlierFileAtThatCornerOnly
     - covered
   * - SIGNAL
     - ngspice was started with ``std::system``, and glibc's ``system()`` ignores SIGINT in the caller while a child runs, so a handler never ran in a two-thread test; SIGTERM to fawave left both sessions running with parent 1. Under make, fawave's process group is the whole job, so ending "the run's group" would end make and the CI runner too.
     - medium
     - Each session is spawned by ``posix_spawn`` in a process group of its own, with fawave keeping its id. One thread waits for SIGTERM, SIGINT and SIGHUP (blocked in every other thread), ends each session's group by id and never its own, takes the lock that every result and cache write holds so that no file is half written, removes the empty result folders of the run, prints one line with the signal and what is cached, and exits with 128 plus the signal's number.
     - Signals.TermToFawaveAloneEndsItsSessions, Signals.IntToFawaveAloneEndsItsSessions, Signals.HupToFawaveAloneEndsItsSessions, Signals.IntToFawavesGroupEndsItsSessions (a sleeping stand-in for ngspice, each signal to fawave alone in the test's own group, sessions checked gone by process id), Programs.ChildGetsAGroupOfItsOwn, Rerun.InterruptedCharResumesFromTheCache (a real char of hd inv_1 stopped after its first cached session, resumed, and equal to the CI sample's file)
     - covered
   * - MODE
     - The kit's libs.tech/combined/spinit sets ``ngbehavior=hsa``, and our run folders held ``set num_threads=1`` alone. hdll inv_1 rise (extracted, 10 fF, 100 ps input) moved by +15.8 % at ss_n40C_1v44, +22.2 % at ss_n40C_1v28 and -6.3 % at ff_n40C_1v95 with the mode, and by 0.0 % at tt; hd by 1.8 % at most. signoff runs its decks in the mode, so its arcs check failed 28 of 70 items at hdll ss_n40C_1v44, and its own deck for hdll inv_1 at ss_n40C_1v28 gave 2,250 ps without the mode and 2,753 ps with it.
     - high
     - Every run folder's .spiceinit holds the lines of the kit's spinit, read from the kit at run time, then ``set num_threads=1`` (one routine, spice::write_init, and ``fawave spiceinit`` for the report scripts); the cache key holds the .spiceinit text; a kit without the spinit stops the run with its path.
     - SpiceInit.TextIsTheKitsSpinitThenOneThread, SpiceInit.CharRunFolderHoldsTheKitsSpinit, SpiceInit.NoiseRunFolderHoldsTheKitsSpinit, SpiceInit.CommandWritesTheSameText, SpiceInit.KitWithoutSpinitStopsWithItsPath, Cache.InitTextIsPartOfTheKey, Figures.SlowCornerRiseUnderTheKitsStartUpFile (hdll inv_1 at ss_n40C_1v44 against a deck run with the kit's spinit); doc/reports/mode.md; the kit-consistency study run again with the mode (doc/reports/kit-consistency.md)
     - covered
   * - STALE-MODE
     - Per-cell files written without the mode carry the same header as new ones, and ``fawave merge`` took either; on a merge of the old hdll ss_n40C_1v60 files signoff's arcs check failed 11 items. A bare ``make merge`` after an upgrade reads the old files of corners not rebuilt.
     - low
     - Each per-cell file carries the run set-up's fingerprint (the .spiceinit text, the model files of the corner's section and ngspice's version line) as the library's comment attribute, and char's report carries it with its parts; ``fawave merge`` refuses a file whose fingerprint is not the current one, or that has none, naming the file and the ``fawave char`` command that rewrites it.
     - RunSetup.MergeTakesTheCurrentFingerprintOnly, RunSetup.FingerprintStandsFirstInTheLibraryAndReadsBack, RunSetup.GarbledOrRepeatedFingerprintFails, RunSetup.EachPartChangesTheFingerprint, RunSetup.CharReportCarriesTheParts, make_targets
     - covered
