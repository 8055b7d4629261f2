#!/usr/bin/env bash
# Own check for the ECSM faults: rebuild, write hdll xnor2_1 at tt_100C_1v80 again, compare its ECSM
# waveforms with a second simulation. Sessions whose decks are unchanged come from build/cache, and the
# writer runs anew. A copied build folder still names the original source tree in its CMake cache, so the
# rebuild goes to a folder of its own.
set -euo pipefail
cd "$(dirname "${BASH_SOURCE[0]}")/../.."

mkdir -p build/fault
cmake -S . -B build/fault -DCMAKE_BUILD_TYPE=Release > build/fault/cmake.out
cmake --build build/fault --target fawave fawave_figure_tests -j "$(nproc)" > build/fault/build.out
build/fault/fawave char --pairs cells/pairs.txt --cells xnor2_1 --library hdll --corner tt_100C_1v80 \
  --jobs 1 --work build/fault/char
build/fault/fawave_figure_tests --gtest_filter=Figures.EcsmAgainstSecondSimulation
