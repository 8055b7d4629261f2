# Cost of characterisation: one transient per point, rounds across workers, incremental fault builds

Written from the runs named in each section, on this 8-core machine, with `taskset` holding a run to the cores it names. The method is in doc/method.md ("Sessions", "Time step"); the step times of the 2-core run after the change are in doc/reports/first-cells.md, made by its generator.

## CI on two cores

Both runs: a clean clone, an empty HOME, `CI=true taskset -c 0,1 bash .ci/run` (nproc then says 2).

| step | before, commit 2e43bce (s) | after, commit f7417d0 (s) |
|---|---|---|
| packages | 5 | 3 |
| build | 107 | 125 |
| extract | 4 | 4 |
| unit-tests | 20 | 68 |
| mapping-checker-tests | 5 | 5 |
| char | 817 | 393 |
| merge | 1 | 1 |
| figures | 32 | 35 |
| mapping | 4 | 3 |
| signoff-hd | 9 | 10 |
| signoff-hdll | 401 | 74 |
| histograms | 0 | 0 |
| whole .ci/run | 1406 (23.4 min) | 721 (12.0 min) |

The same run at commit edefdd5, which beside the reports changes only the time-step tests (their points now take their steps from a neighbouring point, as in a sweep), took 656 s: unit tests 51 s, char 357 s, signoff-hdll 76 s with its faults 68 s.

Both char steps ran the same 15,810 transients in 35 sessions (the refinement took the same points). Before, each point ran a coarse transient and, where its edge was short against the step, a second one from t = 0; the cells' times add up to 1,567 s. After, 458 transients (2.9 %) ran a second time, and the sessions add up to 780 s. No round was split in either 2-core run: both workers were busy until the last cell. The three planted-fault runs inside signoff-hdll took 392 s before, each compiling fawave or the noise solver from nothing, and 65 s after. The build step grew from 107 to 125 s because the first build fills the compiler cache, and the unit tests from 20 to 68 s with the new step and split tests, which run ngspice.

A session's model load, timed alone: the deck of hdll xnor2_1 at tt_100C_1v80, round 1, cut at its control block to an operating point, `ngspice -b` on one core, took 4.7 to 6.5 s in three runs. The 35 sessions so spend about 3 of their 13 minutes loading models.

## One cell and corner on 1, 2 and 4 jobs

hdll xnor2_1 at tt_100C_1v80 (8 edge arcs, 10 x 7 grid after 2 rounds, 193 points), `fawave char --cells xnor2_1 --library hdll --corner tt_100C_1v80 --jobs N --cache ''` at commit f7417d0, held to N cores:

| jobs | sessions | wall time (s) | CPU time (s) | speed-up |
|---|---|---|---|---|
| 1 | 2 | 55.5 | 51.8 | 1 |
| 2 | 4 | 36.1 | 66.3 | 1.54 |
| 4 | 8 | 29.2 | 94.2 | 1.90 |

Each added session loads the models again, about 7 s of CPU here, and round two holds only the 43 points added by refinement, so four workers gain less than two did. The three libraries written are byte for byte the same.

## Planted-fault builds

A copy (`cp -a`) of the 2-core run's clone at f7417d0 with its build folder, whose `make build` had filled build/ccache (9.2 MB); in it, each planted fault's patch applied alone and `tests/faults/build.sh` run on 2 cores:

| fault | targets | from the cache | compiled | wall time (s) | CPU time (s) |
|---|---|---|---|---|---|
| transpose_to_y | fawave_noise_tests | 6 | 1 (src/noise/solver.cpp) | 12.6 | 11.2 |
| ecsm_time_scaled | fawave, fawave_figure_tests | 21 | 1 (src/liberty/writer.cpp) | 10.9 | 9.5 |

Before the change each copy built from nothing, 146 s of CPU.

## Tables against the tables before the change

`fawave compare OLD NEW` on each of the 16 cell files of the CI sample (lib/LIBRARY/CORNER/CELL.lib), OLD from the 2-core run at 2e43bce above and NEW from the 2-core run at f7417d0, against the larger of 0.5 ps and 0.5 % of the new value. The grids are the same in every file, so every grid point is common. A char run of the same sources on 4 jobs wrote the same 16 files byte for byte.

| library | cell | corner | comparisons | delay and transition tables, worst of the bound | ECSM waveforms, worst of the bound |
|---|---|---|---|---|---|
| hd | buf_1 | tt_025C_1v80 | 1890 | 0.64 | 2.04 |
| hd | buf_1 | tt_100C_1v80 | 1680 | 0.42 | 2.42 |
| hd | inv_1 | tt_025C_1v80 | 3960 | 0.23 | 1.70 |
| hd | inv_1 | tt_100C_1v80 | 3600 | 0.24 | 2.22 |
| hd | nand2_8 | tt_025C_1v80 | 7920 | 0.25 | 2.02 |
| hd | nand2_8 | tt_100C_1v80 | 7260 | 0.20 | 2.74 |
| hd | xnor2_1 | tt_025C_1v80 | 8400 | 0.31 | 1.71 |
| hd | xnor2_1 | tt_100C_1v80 | 8400 | 0.45 | 1.61 |
| hdll | buf_1 | tt_025C_1v80 | 1680 | 0.45 | 1.22 |
| hdll | buf_1 | tt_100C_1v80 | 1680 | 0.42 | 1.37 |
| hdll | inv_1 | tt_025C_1v80 | 3960 | 0.31 | 1.34 |
| hdll | inv_1 | tt_100C_1v80 | 3960 | 0.21 | 1.50 |
| hdll | nand2_8 | tt_025C_1v80 | 7260 | 0.23 | 1.44 |
| hdll | nand2_8 | tt_100C_1v80 | 6600 | 0.21 | 1.73 |
| hdll | xnor2_1 | tt_025C_1v80 | 8400 | 0.37 | 0.94 |
| hdll | xnor2_1 | tt_100C_1v80 | 8400 | 0.28 | 0.92 |

Every delay and transition table agrees within the bound, at worst 0.64 of it (hd buf_1 at tt_025C_1v80, cell_fall at 10 ps and 51.46 fF: 287.568 ps before, 288.498 ps after). The ECSM waveforms do not: 82 of the 85,050 comparisons, all of them ECSM crossings, move by more than the bound, up to 2.74 of it, in 14 of the 16 files; the worst point of each file lies at 0.02, 0.95 or 0.98 of the supply. To tell which is nearer the truth, the worst point of six files and the worst delay were run again with every largest step divided by four (`fawave point --cell CELL --library LIB --corner CORNER --slew S --load L --step-scale 4`, built from the sources of f7417d0, one session, no cache):

| library, cell, corner | arc | slew, load | figure | before (ps) | after (ps) | steps / 4 (ps) | before's error (ps) | after's error (ps) |
|---|---|---|---|---|---|---|---|---|
| hd buf_1 tt_025C_1v80 | A fall, X fall | 10 ps, 51.46 fF | ECSM at 0.98 | 70.414 | 71.433 | 71.748 | -1.33 | -0.32 |
| hd buf_1 tt_025C_1v80 | A fall, X fall | 10 ps, 51.46 fF | cell_fall | 287.568 | 288.498 | 288.737 | -1.17 | -0.24 |
| hd buf_1 tt_100C_1v80 | A fall, X fall | 10 ps, 130.93 fF | ECSM at 0.95 | 124.797 | 123.305 | 123.743 | +1.05 | -0.44 |
| hd nand2_8 tt_100C_1v80 | B fall, Y rise, A = 1 | 282.3 ps, 626.58 fF | ECSM at 0.02 | 101.668 | 103.079 | 103.375 | -1.71 | -0.30 |
| hd xnor2_1 tt_025C_1v80 | B fall, Y rise, A = 0 | 650.7 ps, 69.59 fF | ECSM at 0.02 | 234.334 | 236.353 | 237.257 | -2.92 | -0.90 |
| hdll nand2_8 tt_100C_1v80 | B fall, Y rise, when A | 282.3 ps, 414.51 fF | ECSM at 0.02 | 97.351 | 98.214 | 98.472 | -1.12 | -0.26 |
| hdll inv_1 tt_100C_1v80 | A fall, Y rise | 650.7 ps, 87.84 fF | ECSM at 0.02 | 174.213 | 175.529 | 175.940 | -1.73 | -0.41 |

At each of these points the table after the change is nearer the run with quartered steps, by 0.6 to 2.0 ps. Before the change a point's second run took a fortieth of the point's own edge; now its step comes from the edge of a neighbouring point below, which is shorter, so the step is finer. The change therefore misses the issue's agreement of 0.5 ps or 0.5 % with the tables before it, at 82 ECSM crossings, because the tables before it were that far from a finer run; no bound was widened. The after's error at the hd xnor2_1 point, 0.90 ps, is 0.38 % of the crossing and within the time-step rule of 0.5 ps or 0.5 % (TimeStep.HalvedStepMovesEcsmCrossingsLittle); the unseen-point repair measures the ECSM crossings between grid points.
