# Noise solver

## Benchmark

`make bench` times the direct method (one factorisation of Y a frequency, then one solve for every noise source) against the adjoint method (one factorisation of Y^T and one solve a frequency) on RC ladders of 9, 19 and 39 sections. A section is a series resistor, a shunt resistor and a shunt capacitor, so the ladders carry 18, 38 and 78 thermal sources. Each method runs 100 times over 100 frequencies from 1 kHz to 1 GHz, taking turns, and the CPU time is read from the process clock. The two methods must agree to 1e-9 on every total, or the program fails.

Run: `make bench` at commit 05c05b4, 2026-12-20, AMD EPYC with 8 cores and nothing else running, g++ 12.4.0 with -O2, Eigen 3.4.0. Two runs in a row:

| noise sources | unknowns | direct, us a frequency | adjoint, us a frequency | ratio, run 1 | ratio, run 2 | the document's ratio |
|---:|---:|---:|---:|---:|---:|---:|
| 18 | 11 | 12.93 | 5.60 | 2.3 | 2.3 | 5.3 |
| 38 | 21 | 40.26 | 10.34 | 3.9 | 4.0 | 12 |
| 78 | 41 | 133.08 | 17.93 | 7.4 | 7.6 | 38 |

The times are those of run 1. The ratio grows with the number of sources, as the section "Complexity" of "Small-signal noise analysis" predicts, but stays well below the document's figures. Our direct method reuses the factors of Y for every source, which is the direct method that the section costs, while the implementation it timed eliminated a dense matrix again for each source. Under load from other processes the microseconds moved by about 30 % between runs and the ratios by about 5 %.

## Test figures

From build/fawave_noise_tests and `build/fawave_tests --gtest_filter='Ngspice*'` run by hand at commit 05c05b4 on 2026-12-20 (the figures are printed or recorded as test properties, which ctest does not show for a passing test), with the ngspice figure from the same test after it learned to print its worst difference:

| figure | value |
|---|---|
| adjoint against direct sum, 40 random networks (seed 81), worst | 3.78e-15 relative |
| networks where Y in place of its transpose misses by more than 0.1 % | 36 of 40 (the document counted 33) |
| single pole at 20 points a decade, band integral | 5.52e-4 low in power |
| the document's table, worst error over the rounding tolerance | output 0.99, input-referred 0.91, flicker share 0.73 |
| white output noise of the common-source amplifier | 347.607 uV RMS (document 347.6) |
| RD with the transistor taken out | 198.613 uV RMS (document 198.6) |
| ngspice .noise against ours, total and every part, four frequencies | 4.49e-7 relative at worst (bound 1e-3) |

The clean-clone CI run at commit c64d746 (2026-12-20, 8 cores, green in 759 s) ran the same tests under ctest, and its signoff faults check caught the planted fault transpose_to_y: Solver.AdjointEqualsDirectSumOnRandomNetworks failed in the fault copy.
