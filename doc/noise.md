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

## Jitter slope

Jitter is the RMS output noise divided by the slope of the output's ECSM waveform at the delay threshold. `noise::ecsm_slope` (src/noise/slope.cpp, in fawave_core because it reads Liberty) takes that slope from a fawave Liberty as 0.2 VDD over the time between the 0.4 and 0.6 supply crossings, each interpolated at the input slew and load. The timing group is the one whose related_pin, timing_sense and when equal those of the arc group, so an hdll cell gives the slope of the side state that its `when` names. rise_transition serves a rising output and fall_transition a falling one, and times are converted with the header's time_unit. A missing or doubled group, a waveform without 0.4 or 0.6, a garbled number, a non-positive slew, load or supply, and equal or reversed crossings all fail with the file named. Slews and loads beyond the grid are extrapolated linearly, as in every table lookup.

The unit tests (EcsmSlope.*) use the Liberty files in tests/cases/slope, whose 3 by 4 table has distinct crossing times at every grid point, against bilinear values worked out in the test. Figures.JitterSlopeAgainstDirectTransient is the second simulation. For hdll xnor2_1 at tt_100C_1v80, A with B low, at the middle slew and load of the shipped tt_025C_1v80 grid (0.122474 ns, 0.0047966 pF), it compares the slope with the 0.4 and 0.6 crossings of a 0.05 ps fixed-step run and requires 2 %. On the library written by `fawave char` for that corner, the table gave 17.5885 V/ns against 17.5941 V/ns for Y fall (-0.032 %) and 6.23861 V/ns against 6.24025 V/ns for Y rise (-0.026 %).
