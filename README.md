# fawave

fawave re-characterises sky130_fd_sc_hdll cells beside their sky130_fd_sc_hd twins at PVT corners where the kit ships no Liberty. The timing in the libraries it writes comes from our own ngspice 45 runs on the kit's device models and our Magic extraction of the kit layouts: NLDM delay and slew tables with ECSM voltage waveforms, and pin capacitances, one complete library per cell and corner. Units, thresholds, slew derate and the operating conditions are read from the kit's own header and moved to the corner (doc/method.md, "Liberty", lists every numeric header attribute and its source). The users are EDA developers who need reference numbers they can rerun by hand.

## Set-up and use

On a fresh Debian machine with the kit and the EDA tools below installed, two commands do everything, from the project's top folder:

| command | what it does |
|---|---|
| `make lib` | installs the Debian packages that are missing (tools/packages.sh, as root), builds build/fawave, extracts the cells, characterises them at both locked corners and merges lib/LIBRARY__CORNER.lib |
| `make check` | the test command: unit tests, a fresh characterisation of the CI sample, the mapping check and both sign-off runs |
| `make bench` | CPU time of the noise solver's adjoint and direct methods on three RC ladders (a benchmark, not a test) |

The program is build/fawave. `make lib` takes the CI sample (xnor2_1, nand2_8, einvp_2, inv_1, buf_1) at tt_025C_1v80 and tt_100C_1v80. `make lib SET=full` takes all eight cells of cells/pairs.txt, and the CELLS and CORNERS overrides take any others, for example one cell at one corner:

    make lib CELLS=xnor2_1 CORNERS=tt_100C_1v80 JOBS=2

Extraction comes before characterisation, and the Makefile runs it. By hand the same is `extract/run.sh hdll xnor2_1` followed by `build/fawave char --pairs cells/pairs.txt --cells xnor2_1 --library hdll --corner tt_100C_1v80 --jobs 2`. JOBS (and `--jobs`) defaults to the count of cores that the process may run on (its CPU affinity, as `taskset -c` sets it), not the machine's count. Each ngspice session runs on one thread. The sign-off runs take `-D set=full` for the full cell list.

fawave runs from the project's top folder, because it reads decks/ and build/extracted/ there. Run from another folder, it stops and names the file it expected. A corner name must be written as fawave writes it (tt_025C_1v80, ss_n40C_1v44). `char` flags a corner outside -40 to 125 C or outside the supplies the kit ships (1.28 to 1.95 V) as an extrapolation, on screen, in its report and in the written header, and refuses sf, fs and a supply more than 10 % above 1.95 V (doc/method.md, "Corners").

## Commands

| command | output |
|---|---|
| `fawave corners --kit $PDK_ROOT/sky130A [--json]` | shipped PVT points of hd and hdll, then the missing ones (every model corner x supply x temperature that the headers name), each marked inside or outside the span the kit ships for its model corner and flagged where it is an extrapolation, and the kit's model corners with no shipped library (sf, fs) |
| `fawave char --pairs cells/pairs.txt --corner NAME [--cells a,b] [--library hd,hdll] [--netlist extracted\|plain] [--jobs N] [--rounds N] [--fresh]` | lib/LIBRARY/CORNER/LIBRARY__CELL.lib (for example lib/sky130_fd_sc_hdll/tt_100C_1v80/sky130_fd_sc_hdll__xnor2_1.lib), and build/char/report.CORNER.json with each timing group's grid and points, the unseen-point error per kind (delay, transition, ECSM) with its point, the points run again for their step or their stop time, and the largest written transition beside the largest slew. The run prints one line a cell, with times in the library's time unit (ns for sky130). The pairs file and `--cells` take base names (inv_1), and a value given twice to `--cells`, `--library` or `--corner` runs once |
| `fawave point --cell C --library hd\|hdll --corner NAME --slew S --load L [--slew S --load L ...] [--step-scale K] [--netlist extracted\|plain] [--models FILE]` | one session, no cache: each edge arc's delay, transition, edge, whether the point ran again for its step, how many times it ran longer for its stop time, and ECSM times at the given points, under a header line that names the library's units (`# arc slew_ns load_pF delay_ns transition_ns edge_ns again longer ecsm_ns( 0.02 ... )` for sky130), with every largest time step divided by K; `--models` loads FILE's `.lib` section named after the corner's process in place of the kit's combined models (for example the kit's binned libs.tech/ngspice/sky130.lib.spice) |
| `fawave compare OLD.lib NEW.lib [--ps 0.5] [--pct 0.5]` | worst difference of every table and ECSM waveform at the common grid points, as a multiple of the larger of the two bounds (`worst = 1.0200 of the bound at ...`, above 1 fails); a scalar table (a disable arc's transition) is one point, and a table of one file only, or a pair of tables with no grid point in common, fails |
| `fawave merge FILES -o OUT [--char-report build/char/report.CORNER.json] [--kit DIR]` | one library from per-cell files of one library and corner; with char's report of the corner, a cell it lists as left out is skipped (even where a file of an earlier run is on disk) and any other missing file fails. A file whose run set-up fingerprint is not the current one (below) fails, naming the file and the `fawave char` command that rewrites it |
| `fawave spiceinit FOLDER [--kit DIR]` | FOLDER/.spiceinit as every run folder of fawave holds it: the kit's libs.tech/combined/spinit, then `set num_threads=1` |
| `fawave run-setup --corner NAME [--kit DIR]` | the run set-up fingerprint that char writes at that corner, then its parts: ngspice's version line, the .spiceinit text and the model files of the corner's section |
| `fawave histogram CSV...` | histogram and median of our errors against the kit's tables, from signoff's models/reference.CORNER.csv |
| `fawave left-out [--pending signoff/pending] [--cells a,b] REPORT...` | every cell that char left out (of the base names given, where given), and whether signoff/pending lists it with its measured error |
| `fawave noise --cell CELL --corner NAME --fmin F --fmax F [--pin P] [--when B=0] [--slew S] [--load L] [--points N] [--check]` | the cell's output noise density, each device's share, the input-referred density and the gain at every frequency of the grid, the RMS noise over the band and the jitter of each output edge, at the input voltage that puts the output at half the supply; reports/noise/CELL.CORNER.csv and .json. `--check` runs ngspice .noise, .ac and a direct transient at the same bias and load and prints the errors (doc/noise.md) |
| `fawave play` | not built yet: it says so and exits 2 |
| `extract/run.sh hd\|hdll CELLS` | C-only Magic extraction into build/extracted/LIBRARY/LIBRARY__CELL.spice, capacitors in canonical order (EXTRACT_OUT_DIR and EXTRACT_WORK_DIR move the output and work folders) |

Every fawave command exits with one of three statuses:

| status | meaning |
|---|---|
| 0 | done |
| 1 | ran to the end, but the result is incomplete or over its bound: char left a cell out (its unseen-point error missed the bound, and the run prints which), compare found a difference over its bound, an unmatched table or a pair of tables with no common grid point, left-out found a cell that signoff/pending does not list |
| 2 | could not run: a bad command line, a bad or missing input, an unwritable output folder, a failed ngspice session, or a command not built yet; one line names the cause |
| 128 + N | stopped by signal N: 143 for SIGTERM, 130 for SIGINT (Ctrl-C), 129 for SIGHUP; see below |

`fawave noise` exits 0 whenever its figures are computed, with `--check` too, because the noise bench's spec rows in signoff judge them.

A run replaces only what it rebuilds. `make char` (and so `make lib`) writes the per-cell files of the cells and corners it runs and their entries in build/char/report.CORNER.json, and removes the earlier file of a cell it leaves out at that corner. Every other cell's and corner's files stay. `make merge` takes exactly the cells of the set (CELLS), less those that char's report of the corner lists as left out, and fails on any other missing file, so the files of a larger earlier run (`make lib SET=full` before `make check`) never enter a library of a smaller set.

Each ngspice session runs in a process group of its own. On SIGTERM, SIGINT or SIGHUP fawave ends its sessions, leaves no half-written file or cache entry and no empty result folder, prints one line with the signal and the number of this run's sessions that are cached, and exits with 128 plus the signal's number. Run again, the same command reads those sessions from the cache. A signal that was ignored when fawave started (as under nohup) stays ignored. Ctrl-C at a terminal reaches make and fawave but not the sessions, which fawave ends itself.

`make char` and so `make lib` fail on status 1 too. `make check` accepts it only where every left-out cell stands in signoff/pending with its measured error, as a row `fawave:left_out:CELL:CORNER` whose reason gives the error as `fawave left-out` prints it (for example "1.04 of the bound").

ngspice runs as the kit asks. Every run folder (char's and point's workers, noise's, the tests' and the report scripts') gets a .spiceinit that holds the lines of the kit's libs.tech/combined/spinit, read from the kit at run time, then `set num_threads=1`. The spinit sets ngspice's compatibility mode (`ngbehavior=hsa`), without which the combined models take another bin for the hdll pull-up and its rise delays move by up to 22 % off tt (doc/method.md, "Start-up file"). A kit without that file stops the run with its path. The cache key holds the .spiceinit text, and each per-cell file and char's report carry a fingerprint of the run set-up (the .spiceinit text, the model files and ngspice's version), which `fawave merge` checks.

Each characterisation session leaves its deck and log in build/char/workerN/, and the deck runs by hand with `ngspice -b DECK` from that folder, where its .spiceinit lies. A round whose arcs were split over free workers leaves one deck a part (CELL.CORNER.roundN.partK.sp). An arc with more than 900 points in a round runs as several sweeps of the same deck, and a point whose output has not settled by its stop time runs again in the deck with twice that time, three times at most (doc/method.md, "Sessions" and "Time step"). A sweep read from the cache was not run in this job, so its log is not in the worker folder: it is in build/cache, under the key of the deck that would run it alone. `--fresh` runs every sweep again. The deck templates are decks/char.sp and decks/sweep.sp.

The adjoint noise solver in src/noise takes G, C, the noise sources and an output vector and gives the output density and every source's share (doc/noise.md). `fawave noise` puts it to work on a cell: it finds the switching bias, stamps every transistor from its BSIM4 operating point with the drain, source and body networks, takes the channel noise from a device-level ngspice run of each transistor, and gives the jitter from the ECSM waveform of our Liberty, so the cell must be characterised at that corner first, for example:

    build/fawave noise --cell sky130_fd_sc_hdll__xnor2_1 --corner tt_100C_1v80 --fmin 1e3 --fmax 1e10 --check

Its decks and logs stay in build/noise. The noise benches of the signoff configurations run it with `--check` for xnor2_1 at both locked corners, and doc/reports/noise.md gives their figures.

`tools/kit_study.sh` runs the kit-consistency study: the CI sample at every point off tt that each library ships and at the tt points it ships, characterised into build/kit/lib and held to the kit's tables by signoff's arcs and reference checks through the configurations in signoff/kit (a partial run, not a sign-off). doc/reports/kit-consistency.md gives its figures.

lib/samples holds one committed per-cell file (hdll buf_1 at tt_100C_1v80), which signoff's rebuilt check compares with the one just written. doc/method.md describes the measurements, and doc/reports holds the reports of measured runs.

## Sign-off

`signoff` is installed on the machine and is a tool this project needs: it is the project's sign-off. The configurations are signoff/hd.toml and signoff/hdll.toml, which include the locked limits files. Only a last line of SIGNOFF PASS is signed off. What is not met yet is listed in signoff/pending, which `make check` prints. signoff's arcs check loads einvp_2's three-state output with its whole load index, which counts the pin's own capacitance twice, so those items stand there as 'tool:' rows and both runs end in SIGNOFF OPEN while they do (doc/method.md, "Three-state outputs").

## Tools and packages

| tool | use |
|---|---|
| ngspice 45 | every simulation |
| Magic 8.3 | extraction of the kit layouts |
| OpenSTA (sta) | reads every written library and times the mapped comparator |
| Yosys with ABC | maps the comparator onto each merged library |
| signoff | sign-off of the written libraries |

The kit is taken from $PDK_ROOT, which must be set: sky130A for hd and the models, and sky130_fd_sc_hdll beside it. The build uses cmake, g++, ccache, Eigen, GoogleTest, zlib, OpenSSL, CLI11 and nlohmann-json from Debian's packages. tools/packages.sh holds the list (with patch and gawk, which the planted-fault checks use, and python3 with python3-numpy, which run the tests of the kit-consistency report's generators) and installs what is missing; `make build` and .ci/run both call it. `make build` compiles through ccache, kept in build/ccache, so that the copy of the project that signoff makes for each planted fault compiles only what the fault's patch touches (tests/faults/build.sh). No package had to be replaced.
