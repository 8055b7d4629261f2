#!/usr/bin/env bash
# Own check for the ECSM faults: rebuild (tests/faults/build.sh, only what the patch touches compiles),
# write hdll xnor2_1 at tt_100C_1v80 again, compare its ECSM waveforms with a second simulation. Arc
# sweeps whose decks are unchanged come from build/cache, and the writer runs anew.
set -euo pipefail
cd "$(dirname "${BASH_SOURCE[0]}")/../.."

tests/faults/build.sh build-fault fawave fawave_figure_tests
build-fault/fawave char --pairs cells/pairs.txt --cells xnor2_1 --library hdll --corner tt_100C_1v80 \
  --jobs "$(nproc)" --work build-fault/char
build-fault/fawave_figure_tests --gtest_filter=Figures.EcsmAgainstSecondSimulation
