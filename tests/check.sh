#!/usr/bin/env bash
# The steps of make check, each timed; the first failing step stops the run
set -euo pipefail
cd "$(dirname "${BASH_SOURCE[0]}")/.."

SET=${SET:-ci}
JOBS=${JOBS:-$(nproc)}
export TMPDIR=/tmp

step() {
  local name=$1
  shift
  local started=$SECONDS
  echo "=== $name"
  if "$@"; then
    echo "=== $name: done in $((SECONDS - started)) s"
  else
    local status=$?
    echo "=== $name: FAILED (status $status) after $((SECONDS - started)) s"
    exit "$status"
  fi
}

step build make --no-print-directory build JOBS="$JOBS"
step extract make --no-print-directory extract SET="$SET"
step unit-tests bash -c "cd build && ctest --output-on-failure -j $JOBS"
step mapping-checker-tests tests/mapping_test.sh
step char make --no-print-directory char SET="$SET" JOBS="$JOBS" CHAR_FLAGS=--fresh LISTED_IN=signoff/pending
step merge make --no-print-directory merge SET="$SET"
step figures build/fawave_figure_tests
step rerun build/fawave_rerun_tests
step mapping sta/check_libs.sh lib build/mapping
step signoff-hd signoff run signoff/hd.toml -D set="$SET"
step signoff-hdll signoff run signoff/hdll.toml -D set="$SET"
step histograms build/fawave histogram build/signoff/hd/models/reference.tt_025C_1v80.csv \
  build/signoff/hd/models/reference.tt_100C_1v80.csv build/signoff/hdll/models/reference.tt_025C_1v80.csv

echo "=== pending (signoff/pending)"
cat signoff/pending
