#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
checker=$root/sta/check_libs.sh
cases=$root/tests/cases/mapping
build=$root/build/mapping-test
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

summary='^fake__tt_025C_1v80: 4 Liberty files read, [1-9][0-9]* cells mapped, worst path delay [0-9]+\.[0-9]+ ps$'
failed=0

# Runs one case and checks its exit status and a line of its output.
# Usage: check_case NAME pass|fail PATTERN COMMAND...
check_case() {
    local name=$1 expected=$2 pattern=$3
    shift 3
    local status=0
    "$@" > "$work/$name.out" 2>&1 || status=$?

    local outcome=fail
    (( status == 0 )) && outcome=pass
    if [[ $outcome == "$expected" ]] && grep -q -i -E -- "$pattern" "$work/$name.out"; then
        echo "ok      $name ($outcome)"
    else
        echo "WRONG   $name: expected $expected with /$pattern/, got status $status:"
        sed 's/^/        /' "$work/$name.out"
        failed=$(( failed + 1 ))
    fi
}

# Copies the checker with another design in place of the comparator.
checker_with_design() {
    local design=$1
    local copy=$work/checker_$(basename "$design" .v)
    mkdir -p "$copy"
    cp -r "$root/sta" "$root/synth" "$copy/"
    cp "$design" "$copy/synth/comparator.v"
    echo "$copy/sta/check_libs.sh"
}

# LIBRARIES
check_case good pass "$summary" \
    "$checker" "$cases/good" "$build/good"
check_case warn fail 'Warning 1259: .*fake_buf\.lib line 57' \
    "$checker" "$cases/warn" "$build/warn"
check_case no_nand fail 'Current library is not available' \
    "$checker" "$cases/no_nand" "$build/no_nand"

mkdir -p "$work/empty"
check_case empty fail 'no merged library' \
    "$checker" "$work/empty" "$build/empty"

mkdir -p "$work/no_cells"
cp "$cases/good/fake__tt_025C_1v80.lib" "$work/no_cells/"
check_case no_cells fail 'no per-cell Liberty files' \
    "$checker" "$work/no_cells" "$build/no_cells"

cp -r "$cases/good" "$work/garbled"
head -n 60 "$cases/good/fake__tt_025C_1v80.lib" > "$work/garbled/fake__tt_025C_1v80.lib"
check_case garbled fail 'syntax error in liberty file' \
    "$checker" "$work/garbled" "$build/garbled"

# DESIGNS
check_case register fail 'selection is not empty: t:\$_\*' \
    "$(checker_with_design "$cases/designs/register.v")" "$cases/good" "$build/register"
check_case constant fail 'selection contains 0 elements' \
    "$(checker_with_design "$cases/designs/constant.v")" "$cases/good" "$build/constant"

# ENVIRONMENT
# ABC hung here before the checker set its own TMPDIR.
long_tmp=$work/$(printf 'd%.0s' {1..60})
mkdir -p "$long_tmp"
check_case long_tmpdir pass "$summary" \
    env TERM=dumb TMPDIR="$long_tmp" "$checker" "$cases/good" "$build/long_tmpdir"

# A library rewritten under the same path and mtime must not be mapped from a
# cached copy of its earlier content.
shared_tmp=$work/tmp
mkdir -p "$shared_tmp"
cp -r "$cases/good" "$work/renamed"
TMPDIR=$shared_tmp "$checker" "$work/renamed" "$build/renamed" > /dev/null
while IFS= read -r file; do
    touch -r "$file" "$work/stamp"
    sed -i 's/fake_nand2/fake_nand2_renamed/' "$file"
    touch -r "$work/stamp" "$file"
done < <(find "$work/renamed" -name '*.lib')
check_case renamed pass "$summary" \
    env TMPDIR="$shared_tmp" "$checker" "$work/renamed" "$build/renamed"

if (( failed > 0 )); then
    echo "mapping_test: $failed case(s) did not behave as expected"
    exit 1
fi
echo "mapping_test: all cases behaved as expected"
