#!/usr/bin/env bash
# make char and make merge in a copy of the Makefile: a rebuild replaces only its own cells' files,
# and a merge takes exactly the set less the cells char left out
set -euo pipefail
[[ $# -eq 1 && -x $1 ]] || { echo "usage: tests/make_test.sh FAWAVE_BINARY" >&2; exit 2; }
fawave=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cases=$root/tests/cases
work=$(mktemp -d "${TMPDIR:-/tmp}/fawave_make_test.XXXXXX")
trap 'rm -rf "$work"' EXIT
failures=0
fail() {
    echo "FAIL $*" >&2
    failures=$((failures + 1))
}

# a merge case as char writes it at tt_025C_1v80: the library named for the corner and the current
# run set-up's fingerprint first in it, which merge requires
fingerprint=$("$fawave" run-setup --corner tt_025C_1v80 | awk '$1 == "fingerprint" { print $2 }')
[[ $fingerprint =~ ^[0-9a-f]{64}$ ]] || { echo "make_test: fawave run-setup gave no fingerprint" >&2; exit 1; }
as_written() {
    sed -e '1s/.*/library ("sky130_fd_sc_hd__tt_025C_1v80") {/' \
        -e "1a\\    comment : \"fawave run set-up $fingerprint\";" "$1" > "$2"
}

cp "$root/Makefile" "$work/Makefile"
hd=$work/lib/sky130_fd_sc_hd
mkdir -p "$hd/tt_025C_1v80" "$hd/tt_100C_1v80" "$work/build/char"

# CHAR KEEPS OTHER CELLS AND CORNERS
cp "$cases/merge/buf_1.lib" "$hd/tt_100C_1v80/sky130_fd_sc_hd__xnor2_1.lib"
cp "$cases/merge/buf_1.lib" "$hd/tt_025C_1v80/sky130_fd_sc_hd__nand2_8.lib"
cp "$cases/stale/report.tt_025C_1v80.json" "$work/build/char/report.tt_100C_1v80.json"
make -s -C "$work" char CELLS=inv_1 CORNERS=tt_025C_1v80 JOBS=1 FAWAVE="$cases/stale/fawave_stand_in.sh" \
    > "$work/char.out" 2>&1 || fail "make char with the stand-in: $(cat "$work/char.out")"
grep -q -- "--cells inv_1 --corner tt_025C_1v80" "$work/fawave.args" || fail "make char did not run char of inv_1"
for kept in "$hd/tt_100C_1v80/sky130_fd_sc_hd__xnor2_1.lib" "$hd/tt_025C_1v80/sky130_fd_sc_hd__nand2_8.lib" \
    "$work/build/char/report.tt_100C_1v80.json"; do
    [[ -f $kept ]] || fail "make char of inv_1 at tt_025C_1v80 removed ${kept#$work/}"
done

# MERGE TAKES THE SET LESS THE LEFT-OUT CELLS
# buf_1 is left out in char's report and has a stale file on disk; xnor2_1 is outside the set and
# holds a second copy of inv_1, which a merge of every file on disk would refuse.
cp "$cases/stale/report.tt_025C_1v80.json" "$work/build/char/report.tt_025C_1v80.json"
as_written "$cases/merge/inv_1.lib" "$hd/tt_025C_1v80/sky130_fd_sc_hd__inv_1.lib"
as_written "$cases/merge/buf_1.lib" "$hd/tt_025C_1v80/sky130_fd_sc_hd__buf_1.lib"
as_written "$cases/merge/inv_1.lib" "$hd/tt_025C_1v80/sky130_fd_sc_hd__xnor2_1.lib"
merged=$work/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
if make -s -C "$work" merge CELLS="inv_1 buf_1" CORNERS=tt_025C_1v80 LIBRARIES=sky130_fd_sc_hd FAWAVE="$fawave" \
    > "$work/merge.out" 2>&1; then
    cells=$(grep -o 'cell ("[^"]*")' "$merged" | tr '\n' ' ')
    [[ $cells == 'cell ("small__inv_1") ' ]] || fail "merge took '$cells', not exactly small__inv_1"
    grep -q "sky130_fd_sc_hd__buf_1: left out by char" "$work/merge.out" || fail "merge did not name buf_1 as left out"
else
    fail "make merge of the set: $(cat "$work/merge.out")"
fi

# A MISSING CELL FAILS
rm -f "$merged"
if make -s -C "$work" merge CELLS="inv_1 a21oi_1" CORNERS=tt_025C_1v80 LIBRARIES=sky130_fd_sc_hd FAWAVE="$fawave" \
    > "$work/missing.out" 2>&1; then
    fail "make merge with a21oi_1 missing passed"
fi
grep -q "sky130_fd_sc_hd__a21oi_1.lib: no such file" "$work/missing.out" || fail "missing a21oi_1 not named: $(cat "$work/missing.out")"
[[ ! -f $merged ]] || fail "a failed merge wrote $merged"

# NO CHAR REPORT FAILS
rm -f "$work/build/char/report.tt_025C_1v80.json"
if make -s -C "$work" merge CELLS="inv_1" CORNERS=tt_025C_1v80 LIBRARIES=sky130_fd_sc_hd FAWAVE="$fawave" \
    > "$work/no_report.out" 2>&1; then
    fail "make merge without char's report passed"
fi

if [[ $failures -gt 0 ]]; then
    echo "make_test: $failures failures" >&2
    exit 1
fi
echo "make_test: char keeps other cells and corners, merge takes exactly the set less the left-out cell"
