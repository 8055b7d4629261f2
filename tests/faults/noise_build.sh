#!/usr/bin/env bash
# Build step of the noise faults: rebuild fawave in the fault's copy (tests/faults/build.sh, only what the
# patch touches compiles) and put it where the noise bench runs it, build/fawave of the copy.
set -euo pipefail
cd "$(dirname "${BASH_SOURCE[0]}")/../.."

tests/faults/build.sh build-fault-noise fawave
cp build-fault-noise/fawave build/fawave
