#!/usr/bin/env bash
# Own check for the solver fault: rebuild the noise solver and its tests in a folder of their own, because a
# copied build folder still names the original source tree in its CMake cache, then run the solver tests.
set -euo pipefail
cd "$(dirname "${BASH_SOURCE[0]}")/../.."

rm -rf build/fault-solver
mkdir -p build/fault-solver
cmake -S . -B build/fault-solver -DCMAKE_BUILD_TYPE=Release > build/fault-solver/cmake.out
cmake --build build/fault-solver --target fawave_noise_tests -j "$(nproc)" > build/fault-solver/build.out
build/fault-solver/fawave_noise_tests --gtest_filter='Solver.*'
