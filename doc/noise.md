# Noise solver

The solver in src/noise gives the output noise density of a linear circuit and the share of every noise source in it, with one solve per frequency. It knows nothing of BSIM4 or of the kit. It takes the small-signal matrices G and C, a list of noise sources and an output vector, and at each frequency factors the transpose of Y = G + j2πfC with Eigen's sparse LU and solves once with the output vector on the right. The entry difference of that one solution across a source's two nodes is the transfer from the source to the output, so every share is the squared transfer times the source's density. This is the method of "Small-signal noise analysis" (sections "The problem" and "The algorithm").

The transpose is the plain transpose. Y is unsymmetric as soon as a controlled source or a transistor is in the circuit, and Y itself or its conjugate transpose then gives wrong transfers. The sparsity pattern is the same at every frequency, so it is ordered once and only the numerical factorisation is repeated.

A direct method is kept beside the adjoint one. It factors Y, solves once for every source with a unit current between the source's nodes, and sums. The tests use it as the reference and `make bench` times the two against each other.

## Circuits and sources

`noise::Circuit` builds the MNA system from R, C, L, independent V and I sources, VCCS, a junction diode and the level-1 (Shichman-Hodges) MOSFET without body effect. The unknowns are the node voltages followed by the branch currents of voltage sources and inductors. The DC operating point is found by Newton iteration with node voltage steps cut to 0.1 V, at most 200 iterations, and the junction exponential is continued as a straight line above 40 nVt so that no step overflows.

| element | source | one-sided density |
|---|---|---|
| resistor (unless `noisy=0`) | thermal | 4kT/R |
| diode | shot | 2q\|I\| |
| diode with KF | flicker | KF \|I\|^AF / f |
| level-1 MOSFET | channel thermal | (8/3) kT \|gm\| |
| level-1 MOSFET with KF | flicker | KF \|Id\|^AF / (f Cox Leff^2) |

Independent and controlled sources are noiseless. Constants are the exact SI values of k and q.

## Band integration

`band_power` integrates a density over [fmin, fmax] as a power law between neighbouring grid points, so a flat segment and a 1/f^EF segment are integrated exactly. The band must lie inside the grid and every density must be positive, otherwise it fails. `log_grid` gives fmin, fmax and the decade-aligned points between them. A single pole is not a power law: at 20 points per decade, over eight decades around the pole, the integral comes out 5.52e-4 low in power (Band.SinglePoleWithinItsMeasuredError, run in doc/reports/solver.md). That is 2.8e-4 in RMS noise, below a tenth of the 5 % jitter bound. Input-referred density is the output density divided by the squared gain from the input source, frequency by frequency.

## Netlist reader

`noise::read_netlist` reads a netlist as ngspice would include it, without a title line: the element cards above, `.model` for nmos and pmos level 1 and for d, `.temp`, `.option tnom` and `.end`. Anything else fails with the file and line. It follows ngspice's level-1 conventions (k = KP W / Leff, Cox = 3.9 ε0 / TOX), with three differences that it turns into errors or states here:

- ngspice's default flicker formula is NLEV 2 (KF gm^2 / (f^AF Cox W Leff)). Ours equals its NLEV 0, so a model with KF must set `nlev=0`.
- No model parameter is scaled with temperature, so `.temp` must equal TNOM (both default to 27 C) when the netlist has diodes or MOSFETs.
- ngspice adds Meyer gate capacitance to a level-1 device with TOX, and the reader does not. A netlist read by both holds the gate at AC ground or states its capacitances.

## Tests

The solver tests (build/fawave_noise_tests, run by ctest) recompute the cases of "Small-signal noise analysis", section "The tests check", to the tolerances measured there.

| case | reference | tolerance | test |
|---|---|---|---|
| divider, three resistor pairs, total and each share | 4kT (R1 ∥ R2) and 4kT/Ri (R1 ∥ R2)^2 | 1e-12 | Solver.DividerIsTheThermalNoiseOfTheParallelResistance |
| RC from 100 Ω to 1 MΩ, f = fc tan θ, 64 midpoints | kT/C, and 64.4 µV RMS at 1 pF | 1e-9 | Solver.KtOverCForEveryResistance |
| common-source amplifier at 45 frequencies, 1 Hz to 100 GHz | hand formula | 1e-12 | Solver.CommonSourceAgainstHandAnalysis |
| flicker share at the corner frequency | one half | 1e-12 | same |
| input-referred white noise | white / gm^2 | 1e-6 | same |
| the document's table, eight rows | output, input-referred and flicker share as printed | half a unit of the last printed digit | CommonSourceTable.RowsMatchToTheirPrintedDigits |
| white output noise integrated | 347.6 µV RMS, and 198.6 µV for RD with the transistor taken out | half a unit of the last digit | CommonSourceTable.WhiteNoiseIntegral |
| diode from 1 µA to 1 mA | 2qI / gd^2, and 0.463 nV/√Hz at 1 mA | 1e-9 | Solver.DiodeShotNoise |
| 40 random networks, seed 81 | direct sum | 1e-10 | Solver.AdjointEqualsDirectSumOnRandomNetworks |

The table fixture tests/fixtures/noise/common_source_table.csv is written from the reference document by tests/fixtures/noise/read_table.sh. The random networks are drawn with std::mt19937, whose sequence the C++ standard fixes, so they are not the document's own 40 networks. On ours the adjoint and the direct sum agree to 3.78e-15 at worst, and Y in place of its transpose misses by more than 0.1 % on 36 of the 40, where the document counted 33 (run in doc/reports/solver.md). The test requires more than 20.

NgspiceCrossCheck.CommonSourceNoiseParts is the second simulation. It runs ngspice 45 .noise (with `set sqrnoise`) on tests/cases/noise/common_source.cir and holds our total, channel thermal, flicker and RD shares at 1 Hz, 100 kHz, 10 MHz and 1 GHz to 0.1 %. ngspice's own Boltzmann constant (1.38064852e-23) puts the measured difference at 4.49e-7 (doc/reports/solver.md).

The planted fault tests/faults/transpose_to_y.patch makes the solver factor Y in place of its transpose. It is the [[fault]] transpose_to_y of signoff/hdll.toml, whose command tests/faults/solver_check.sh rebuilds the solver tests in the fault copy and runs them. Solver.AdjointEqualsDirectSumOnRandomNetworks catches it. The common-source cases cannot, because every source there injects at the output node, where Y and its transpose give the same transfer.

## Cell noise

`fawave noise` puts the solver to work on one cell at its switching bias. It runs two ngspice sessions, and with `--check` a third for the direct transient. Every run folder (build/noise by default) keeps its decks, logs and data files, so each figure can be rerun by hand with `ngspice -b DECK` there. The deck templates are decks/noise.sp and decks/noise_devices.sp, and both set `set sqrnoise`, so ngspice reports densities (design review R7).

| step | session | what it gives |
|---|---|---|
| bias search | cell | the input voltage that puts the output within 10 uV of VDD/2, by bisection from 0 to VDD, 60 steps at most |
| operating point | cell, at the bias | every transistor's gm, gds, gmbs, id, BSIM4 capacitance matrix, overlap and junction capacitances, gbd, gbs, body resistors, nrd, nrs and gate currents with twelve digits, its model's rsh, and every net's voltage |
| reference runs (`--check`) | cell, at the bias | ngspice .ac over the grid, a one-point .ac at the band's centre, and .noise with its per-device contributions |
| device-level noise | devices | each transistor alone between sources at its own cell voltages, its drain current sensed by a 1 V/A current-controlled source, one .noise analysis each |
| direct transient (`--check`) | char's deck | the 0.4 and 0.6 crossings of the output at the report's slew and load, in the bias's side state |

The arc is the first input in pin order with its first sensitising side state (`--pin` and `--when B=0` choose another), and the load is the middle load of the kit's grid for that arc's timing group (the slew likewise), both printed with every figure. The search fails when the output does not cross VDD/2 between the two ends, or when its last step is still more than 10 uV away. Each op makes a new ngspice plot, so the search keeps its state in the const plot and reads each output from the op's plot by name, and every comparison sits in an `if`, because ngspice reads `<` and `>` in a `let` as redirection.

### Small-signal model

Each transistor is stamped from its dump in src/noise/device.cpp. The sky130 devices are BSIM4 4.5 with rdsmod 0, rbodymod 1 and rgatemod 0, so every transistor gets the internal nodes that ngspice gives it:

- drain and source resistors rsh nrd and rsh nrs (125 ohm each for w = 0.65 um), with the drain and source prime nodes behind them (design review R4);
- three body nodes and the five body resistors rbps, rbpd, rbpb, rbsb and rbdb;
- the junctions gbd and capbd from the drain prime to the drain body node, gbs and capbs from the source prime to the source body node;
- the overlap capacitances cgdo, cgso and cgbo from the gate to the drain prime, source prime and body prime nodes;
- gm, gds and gmbs, and the intrinsic capacitance matrix (the gate, drain and body rows as printed, the source row closing each column).

Where vds is negative ngspice evaluates the device with drain and source swapped, so gm, gds, gmbs and the intrinsic matrix are stamped in that orientation while the overlap and junction parts stay where they are. Impact ionisation and GIDL are left out, because the operating point prints no conductance for them. For nfet_01v8 at Vgs = Vds = 0.9 V they show as 3.4e-12 S in the body-to-source admittance at 1 kHz (1e-8 of gm), which our stamp misses by 125 % of that entry, and nowhere else (OneTransistor.TerminalAdmittancesAgainstAc, run at 93ca4ea). The extracted wiring capacitances and the load are stamped beside the transistors, and the supplies, held inputs and input source are voltage sources, so their branches are AC grounds.

### Noise sources

| source | nodes | density |
|---|---|---|
| channel thermal (ngspice's `id`) | drain prime to source prime | device-level run |
| flicker (`1overf`) | drain prime to source prime | device-level run |
| source-side resistor (`rs`, or `rd` where vds < 0) | across it | device-level run |
| drain-side resistor and the five body resistors | across each | 4kT/R (m times the conductance) |
| gate shot (`igs`, `igd`, `igb`) | gate to source, drain and body prime | 2q\|I\|, zero here as igcmod and igbmod are 0 |

A device-level run gives each source's contribution to the sensed drain current. Its density is that contribution over the squared transfer from the source's node pair to the drain current, which our own stamp of the transistor alone gives at the same frequency. BSIM4's tnoimod 1 moves part of the channel thermal noise onto the source-side resistor (ngspice divides that resistor's noise conductance by 1 + θ² gs / (Id/Vds)), so its density is taken from the device-level run with the channel's. For nfet_01v8 at Vgs = Vds = 0.9 V that density is 0.22 of 4kT/R (OneTransistor.ChannelDensityBetweenOneAndThreeTimesFourKTgm prints it and requires less than half; 0.224 in its run at 93ca4ea). The other resistors are 4kT/R, and the device-level density of each is their second simulation at the top of the grid (`resistor_check_pct`).

The grid is ngspice's decade sweep from fmin at `--points` a decade (20 by default), run one point past fmax so that the band lies inside it. ngspice's .ac steps its frequency by repeated multiplication and drifts from that grid (9.9918 GHz where .noise has 10 GHz, in the hdll xnor2_1 check at tt_100C_1v80 run at 93ca4ea), so the gain is compared at the .ac's own frequencies and the input-referred point takes a one-point .ac at exactly its frequency.

### Output and check

The command prints the context (cell, corner, arc, bias, band, slew and load), the output density, input-referred density, gain and every device's share at each grid frequency, then the RMS noise over the band and the jitter of each output edge of the arc. Jitter is the RMS noise over the ECSM slope at the delay threshold from our Liberty (lib/LIBRARY/CORNER/CELL.lib, see "Jitter slope" below). reports/noise/CELL.CORNER.csv holds the per-frequency table and .json every figure. Run as a signoff bench, the command takes the netlist and the model and temperature lines from $SIGNOFF_NETLIST and $SIGNOFF_HEADER (`--netlist-file`, `--header`); the direct transient loads the kit's combined models itself.

`--check` prints these figures, which the [[spec]] rows of the noise bench hold to their bounds:

| figure | against | bound |
|---|---|---|
| density_error_pct | ngspice .noise, every grid frequency | 5 |
| share_error_pp | the device totals of ngspice's per-device contributions over its total, every grid frequency | 2 |
| gain_error_pct | ngspice .ac, complex, every frequency of its sweep | 1 |
| jitter_error_ratio | ngspice's own integral of its output density (its second noise plot, over its sweep from fmin to one point past fmax) over the direct transient's slope, against ours over the same span; error over max(5 %, 1 fs), worst edge | 1 |
| input_referred_error_pct | our output density over ngspice's gain squared, at the grid frequency nearest the band's geometric centre | 1 |

An hd timing group without `when` that holds several side states keeps only the slowest state's ECSM waveform at each entry, so it cannot give the slope of the bias's own state (design review C2). The command stops on such an arc (hd a21oi_1 and o22ai_2), and signoff/pending lists it. Every xnor2_1 group holds one state.

### Tests

| case | test |
|---|---|
| nfet_01v8, w = 0.65 um, Vgs = Vds = 0.9 V: every terminal admittance against ngspice .ac from 1 kHz to 10 GHz within 1 % of the largest entry of its column; the same stamp without the drain and source resistors misses by more than 2 % | OneTransistor.TerminalAdmittancesAgainstAc |
| the same transistor's channel density between 1 and 3 times 4kT gm at every frequency (1.42 times in the run at 93ca4ea), its source-side resistor below half of 4kT/R, and its drain-side and body resistors 4kT/R within 1e-4 | OneTransistor.ChannelDensityBetweenOneAndThreeTimesFourKTgm |
| a garbled, truncated or doubled operating-point dump fails naming the file | OneTransistor.GarbledOrTruncatedDumpFailsNamingTheFile |
| an output that never crosses VDD/2 fails; an output that jumps across it runs exactly 60 steps and fails | BiasSearch.OutputThatNeverCrossesHalfTheSupplyFails, BiasSearch.StepLimitIsHitAtSixtyAndNoFurther |
| 9.99 and 10.01 uV from VDD/2, either side, and 61 steps | BiasSearch.ToleranceAndStepLimitEdges |
| worst pick in both orders, and the jitter bound at 5 % and at 1 fs | NoiseFigures.* |
| netlist cards, inline comments and data files, garbled and missing | CellNetlist.*, Columns.* |

The planted fault tests/faults/thermal_doubled.patch doubles every channel thermal density, and the transpose fault is planted a second time for the cell. Both are [[fault]] entries of signoff/hdll.toml that fail the noise_density row, with tests/faults/noise_build.sh rebuilding fawave in the fault's copy.

## Jitter slope

Jitter is the RMS output noise divided by the slope of the output's ECSM waveform at the delay threshold. `noise::ecsm_slope` (src/noise/slope.cpp, in fawave_core because it reads Liberty) takes that slope from a fawave Liberty as 0.2 VDD over the time between the 0.4 and 0.6 supply crossings, each interpolated at the input slew and load. The timing group is the one whose related_pin, timing_sense and when equal those of the arc group, so an hdll cell gives the slope of the side state that its `when` names. rise_transition serves a rising output and fall_transition a falling one, and times are converted with the header's time_unit. A missing or doubled group, a waveform without 0.4 or 0.6, a garbled number, a non-positive slew, load or supply, and equal or reversed crossings all fail with the file named. Slews and loads beyond the grid are extrapolated linearly, as in every table lookup.

The unit tests (EcsmSlope.*) use the Liberty files in tests/cases/slope, whose 3 by 4 table has distinct crossing times at every grid point, against bilinear values worked out in the test. Figures.JitterSlopeAgainstDirectTransient is the second simulation. For hdll xnor2_1 at tt_100C_1v80, A with B low, at the middle slew and load of the shipped tt_025C_1v80 grid (0.122474 ns, 0.0047966 pF), it compares the slope with the 0.4 and 0.6 crossings of a 0.05 ps fixed-step run and requires 2 %. On the library that `fawave char` wrote for that corner in the 2-core clean-clone run at f2a0bae, the table gave 17.5885 V/ns against 17.5941 V/ns for Y fall (-0.032 %) and 6.23861 V/ns against 6.24025 V/ns for Y rise (-0.026 %).
