#!/usr/bin/env bash
set -euo pipefail

usage() {
    echo "usage: extract/run.sh hd|hdll BASE_NAME..." >&2
    exit 2
}

[[ $# -ge 2 ]] || usage
library=$1
shift
case $library in
    hd|hdll) ;;
    *) usage ;;
esac

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"
magic=${MAGIC:-magic}
rcfile=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
out_dir=${EXTRACT_OUT_DIR:-$root/build/extracted/$library}
work_dir=${EXTRACT_WORK_DIR:-$root/build/extract_work/$library}

if [[ $library == hd ]]; then
    cdl=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl
else
    cdl=$PDK_ROOT/sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl
fi
for file in "$rcfile" "$cdl"; do
    [[ -f $file ]] || { echo "run.sh: missing $file" >&2; exit 1; }
done
command -v "$magic" >/dev/null || { echo "run.sh: $magic not found" >&2; exit 1; }
for base in "$@"; do
    cell=sky130_fd_sc_${library}__$base
    awk -v cell="$cell" 'tolower($1) == ".subckt" && $2 == cell { found = 1; exit } END { exit !found }' "$cdl" ||
        { echo "run.sh: $cell is not in $cdl" >&2; exit 1; }
done

# MAGIC
# The work folder may hold other cells of an earlier run. Only the files of the cells named
# here are removed, because the folder can be one given by the caller.
mkdir -p "$out_dir" "$work_dir"
for base in "$@"; do
    cell=sky130_fd_sc_${library}__$base
    rm -f "$out_dir/$cell.spice" "$work_dir/$cell.spice" "$work_dir/$cell.ext" "$work_dir/$cell.cdl"
done

log=$work_dir/magic.log
start=$SECONDS
if ! EXTRACT_LIB=$library EXTRACT_CELLS="$*" EXTRACT_OUT=$work_dir EXTRACT_WORK=$work_dir \
    "$magic" -dnull -noconsole -rcfile "$rcfile" "$root/extract/extract.tcl" </dev/null >"$log" 2>&1; then
    grep -v '^Reading ' "$log" | tail -n 40 >&2
    echo "run.sh: magic failed on $library, log in $log" >&2
    exit 1
fi

# CHECKS
# The .subckt line is compared word by word with the kit CDL, keyword case aside.
subckt_line() {
    awk -v cell="$2" '
        tolower($1) == ".subckt" && $2 == cell { found = 1; line = $0; next }
        found && /^\+/ { line = line " " substr($0, 2); next }
        found { exit }
        END { if (found) print line }' "$1" | awk '{ $1 = tolower($1); print }'
}

failed=0
for base in "$@"; do
    cell=sky130_fd_sc_${library}__$base
    netlist=$out_dir/$cell.spice
    problems=()
    if [[ ! -s $work_dir/$cell.spice ]]; then
        echo "FAIL $cell: magic wrote no netlist $work_dir/$cell.spice" >&2
        failed=1
        continue
    fi
    if ! "$root/extract/canonical.sh" "$work_dir/$cell.spice" >"$netlist.tmp"; then
        rm -f "$netlist.tmp"
        echo "FAIL $cell: capacitor lines of $work_dir/$cell.spice not read" >&2
        failed=1
        continue
    fi
    mv "$netlist.tmp" "$netlist"

    expected=$(subckt_line "$cdl" "$cell")
    got=$(subckt_line "$netlist" "$cell")
    if [[ -z $expected ]]; then
        problems+=("not in $cdl")
    elif [[ $got != "$expected" ]]; then
        problems+=("subckt line '$got', kit CDL has '$expected'")
    fi

    transistors=$(grep -cE '^X[^ ]* +[^ ]+ +[^ ]+ +[^ ]+ +[^ ]+ +sky130_fd_pr__[np]fet' "$netlist" || true)
    capacitors=$(grep -c '^C' "$netlist" || true)
    [[ $transistors -ge 1 ]] || problems+=("no transistor")
    [[ $capacitors -ge 1 ]] || problems+=("no parasitic capacitor")

    if [[ ${#problems[@]} -gt 0 ]]; then
        for problem in "${problems[@]}"; do
            echo "FAIL $cell: $problem" >&2
        done
        failed=1
    else
        echo "ok $cell: $transistors transistors, $capacitors capacitors"
    fi
done
echo "extraction of $library took $((SECONDS - start)) s"
exit $failed
