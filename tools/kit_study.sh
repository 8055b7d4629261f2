#!/usr/bin/env bash
# usage: tools/kit_study.sh [char|merge|signoff|all] [JOBS]   (from any folder; it runs in the project root)
# The kit-consistency study: the CI sample at every point off tt that each library ships, and at both
# tt points, characterised into build/kit/lib, merged, and held to the kit's tables by signoff's arcs
# and reference checks (a partial run, not a sign-off). doc/reports/kit_consistency.py then writes
# doc/reports/kit-consistency.md from build/signoff/kit-*, one folder for each configuration in signoff/kit.
set -euo pipefail
cd "$(dirname "${BASH_SOURCE[0]}")/.."

step=${1:-all}
jobs=${2:-$(nproc)}
cells=xnor2_1,nand2_8,inv_1,buf_1

# POINTS EACH LIBRARY SHIPS
hd_corners="ss_n40C_1v28 ss_n40C_1v35 ss_n40C_1v40 ss_n40C_1v44 ss_n40C_1v60 ss_n40C_1v76 ss_100C_1v40 ss_100C_1v60
  ff_n40C_1v56 ff_n40C_1v65 ff_n40C_1v76 ff_n40C_1v95 ff_100C_1v65 ff_100C_1v95 tt_025C_1v80 tt_100C_1v80"
hdll_corners="ss_n40C_1v44 ff_100C_1v95 tt_025C_1v80 tt_100C_1v80"

corners_of() {
  if [ "$1" = hd ]; then echo $hd_corners; else echo $hdll_corners; fi
}

# CHARACTERISATION
# char exits 1 where it leaves a cell out; that status is kept, so the six-round runs below follow it.
char() {
  local status=0
  for library in hd hdll; do
    local flags=()
    for corner in $(corners_of $library); do flags+=(--corner "$corner"); done
    build/fawave char --pairs cells/pairs.txt --cells $cells --library $library "${flags[@]}" --jobs "$jobs" \
      --out build/kit/lib --work build/kit/$library --cache build/kit/cache || status=$?
    [ $status -le 1 ] || exit $status
  done
  return $status
}

# A cell that char leaves out at four rounds runs again with six from the same cache, each in a
# work folder of its own; what still misses stays out (signoff/pending).
more_rounds() {
  local common=(--pairs cells/pairs.txt --rounds 6 --out build/kit/lib --cache build/kit/cache --jobs "$jobs")
  local status=0 left
  for library in hd hdll; do
    for report in build/kit/$library/report.*.json; do
      left=$(python3 -c 'import json, sys
for entry in json.load(open(sys.argv[1])):
    if not entry["written"]:
        print(entry["corner"], entry["cell"].split("__")[1])' "$report") || exit 2
      while read -r corner cell; do
        [ -n "$corner" ] || continue
        build/fawave char "${common[@]}" --cells "$cell" --library $library --corner "$corner" \
          --work "build/kit/$library-6-$cell-$corner" || {
          status=$?
          [ $status -le 1 ] || exit $status
          echo "kit_study.sh: $library $cell at $corner still left out"
        }
      done <<< "$left"
    done
  done
  return $status
}

# A cell that char left out has no file, so the merge takes what is there and the configurations
# name the cells of each point.
merge() {
  for library in hd hdll; do
    for corner in $(corners_of $library); do
      build/fawave merge build/kit/lib/sky130_fd_sc_$library/$corner/*.lib \
        -o build/kit/lib/sky130_fd_sc_${library}__$corner.lib
    done
  done
}

# PARTIAL SIGNOFF RUNS
# signoff exits 1 where a check fails (a reference median over 10 % at a point off tt is a result of
# the study), so its status is printed and the report's verdicts are read by the generator.
signoff_runs() {
  for configuration in signoff/kit/*.toml; do
    signoff run "$configuration" --only arcs,reference || echo "kit_study.sh: signoff on $configuration exited $?"
  done
}

case $step in
  char) char || more_rounds ;;
  merge) merge ;;
  signoff) signoff_runs ;;
  all) char || more_rounds || echo "kit_study.sh: a cell stays left out at six rounds, and the merge goes on without it"
    merge; signoff_runs ;;
  *) echo "kit_study.sh: unknown step $step (char, merge, signoff or all)" >&2; exit 2 ;;
esac
