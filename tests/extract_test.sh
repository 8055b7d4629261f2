#!/usr/bin/env bash
set -uo pipefail
cd "$(dirname "${BASH_SOURCE[0]}")/.."

cases=tests/cases/extract
other_cells="xnor2_1 nand2_8 einvp_2 buf_1"
failures=0

fail() {
    echo "FAIL $*" >&2
    failures=$((failures + 1))
}

# TOOLS
# Without magic or the kit nothing below can run, and that is a failure, not a skip.
magic=${MAGIC:-magic}
command -v "$magic" >/dev/null || { echo "FAIL $magic not found, the extraction tests need it" >&2; exit 1; }
[[ -n ${PDK_ROOT:-} && -f $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ]] ||
    { echo "FAIL PDK_ROOT='${PDK_ROOT:-}' holds no sky130A magicrc, the extraction tests need the kit" >&2; exit 1; }

scratch=$(mktemp -d "${TMPDIR:-/tmp}/extract_test.XXXXXX")
trap 'rm -rf "$scratch"' EXIT

# CANONICAL TEXT
if extract/canonical.sh $cases/scrambled.spice >"$scratch/canonical.spice" 2>"$scratch/error" &&
    cmp -s "$scratch/canonical.spice" $cases/canonical.spice; then
    echo "ok canonical text of scrambled.spice"
else
    fail "canonical text of scrambled.spice:"
    cat "$scratch/error" >&2
    diff "$scratch/canonical.spice" $cases/canonical.spice >&2
fi

if extract/canonical.sh $cases/canonical.spice | cmp -s - $cases/canonical.spice; then
    echo "ok canonical text kept as it is"
else
    fail "canonical.spice changed by a second pass"
fi

for garbled in no_value extra_word bad_value continued two_blocks missing; do
    if extract/canonical.sh $cases/$garbled.spice >/dev/null 2>"$scratch/error"; then
        fail "$garbled.spice passed"
    elif ! grep -q "$garbled.spice" "$scratch/error"; then
        fail "$garbled.spice failed without naming the file: $(cat "$scratch/error")"
    else
        echo "ok $garbled.spice fails: $(cat "$scratch/error")"
    fi
done

# SAME CIRCUIT
# magic's own netlist and the canonical one hold the same lines apart from the capacitors,
# and the same capacitors, each as its pair of nodes in byte order and its value.
capacitors() {
    LC_ALL=C awk '/^C/ { a = $2; b = $3; if (b < a) { a = $3; b = $2 } $1 = ""; $2 = a; $3 = b; print }' "$1" |
        LC_ALL=C sort
}

same_circuit() {
    local raw=$1 netlist=$2
    cmp -s <(grep -v '^C' "$raw") <(grep -v '^C' "$netlist") || return 1
    cmp -s <(capacitors "$raw") <(capacitors "$netlist") || return 1
    [[ $(grep -c '^C' "$netlist") -ge 1 ]]
}

extract() {
    local library=$1 folder=$2
    shift 2
    EXTRACT_OUT_DIR=$folder/out EXTRACT_WORK_DIR=$folder/work extract/run.sh "$library" "$@" >>"$scratch/log" 2>&1
}

# EMPTY AND USED WORK FOLDERS
for library in hd hdll; do
    cell=sky130_fd_sc_${library}__inv_1
    empty=$scratch/$library/empty
    used=$scratch/$library/used
    extract "$library" "$empty" inv_1 || fail "$library inv_1 into an empty work folder"
    extract "$library" "$used" $other_cells || fail "$library $other_cells"
    [[ -f $used/work/sky130_fd_sc_${library}__xnor2_1.ext ]] || fail "$library: the used work folder holds no xnor2_1.ext"
    extract "$library" "$used" inv_1 || fail "$library inv_1 into a used work folder"

    if cmp -s "$empty/out/$cell.spice" "$used/out/$cell.spice"; then
        echo "ok $cell the same from an empty and a used work folder"
    else
        fail "$cell differs between an empty and a used work folder:"
        diff "$empty/out/$cell.spice" "$used/out/$cell.spice" >&2
    fi

    for base in inv_1 $other_cells; do
        name=sky130_fd_sc_${library}__$base
        folder=$used
        [[ $base == inv_1 ]] && folder=$empty
        if ! same_circuit "$folder/work/$name.spice" "$folder/out/$name.spice"; then
            fail "$name: canonical netlist is not the circuit that magic wrote"
        elif ! extract/canonical.sh "$folder/out/$name.spice" | cmp -s - "$folder/out/$name.spice"; then
            fail "$name: netlist written by run.sh is not in canonical order"
        else
            echo "ok $name same circuit as magic's, in canonical order"
        fi
    done
done

# CELL NOT IN THE KIT
for library in hd hdll; do
    cell=sky130_fd_sc_${library}__nokit_1
    folder=$scratch/$library/nokit
    if extract "$library" "$folder" nokit_1; then
        fail "$library nokit_1 extracted"
    elif ! tail -n 1 "$scratch/log" | grep -q "$cell is not in"; then
        fail "$library nokit_1 failed without naming the cell: $(tail -n 1 "$scratch/log")"
    elif [[ -e $folder/out/$cell.spice ]]; then
        fail "$library nokit_1 left a netlist"
    else
        echo "ok $library nokit_1 refused: $(tail -n 1 "$scratch/log")"
    fi
done

extract nokit "$scratch/nokit" inv_1
status=$?
if [[ $status -eq 2 ]]; then
    echo "ok library nokit refused with the usage"
else
    fail "library nokit exited $status, not 2"
fi

if [[ $failures -gt 0 ]]; then
    echo "$failures failures, run.sh output:" >&2
    cat "$scratch/log" >&2
    exit 1
fi
