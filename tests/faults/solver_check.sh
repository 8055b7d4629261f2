#!/usr/bin/env bash
# Own check for the solver fault: rebuild the noise solver and its tests (tests/faults/build.sh, only
# what the patch touches compiles), then run the solver tests.
set -euo pipefail
cd "$(dirname "${BASH_SOURCE[0]}")/../.."

tests/faults/build.sh build-fault-solver fawave_noise_tests
build-fault-solver/fawave_noise_tests --gtest_filter='Solver.*'
