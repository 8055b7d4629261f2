#!/usr/bin/env bash
set -euo pipefail

[[ $# -eq 1 ]] || { echo "usage: extract/canonical.sh NETLIST" >&2; exit 2; }
[[ -f $1 ]] || { echo "canonical.sh: no netlist $1" >&2; exit 1; }

# Magic lists the coupling capacitors, and the two nodes of each, in the order of a hash of
# memory addresses, so one layout comes out in another order from run to run. Each capacitor is
# written with its nodes in byte order, the lines sorted and numbered from C0. Every other line
# stays as and where magic wrote it.
LC_ALL=C awk '
function fail(message) {
    printf "canonical.sh: %s:%d: %s\n", FILENAME, FNR, message > "/dev/stderr"
    failed = 1
    exit 1
}

function flush(    i, j, key) {
    # insertion sort, fine for the few hundred capacitors of a cell
    for (i = 2; i <= count; i++) {
        key = keys[i]
        for (j = i - 1; j >= 1 && keys[j] > key; j--) keys[j + 1] = keys[j]
        keys[j + 1] = key
    }
    for (i = 1; i <= count; i++) printf "C%d %s\n", i - 1, keys[i]
    count = 0
}

# CAPACITORS
/^[Cc]/ {
    if (block_done) fail("capacitors in more than one block")
    # ext2spice ends the line of a node left floating with "$ **FLOATING"
    if (NF < 4 || (NF > 4 && $5 !~ /^\$/)) fail("capacitor line without exactly two nodes and a value: " $0)
    if ($4 !~ /^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?[a-zA-Z]*$/) fail("capacitor value not a number: " $0)
    first = $2
    second = $3
    if (second < first) { first = $3; second = $2 }
    key = first " " second " " $4
    for (i = 5; i <= NF; i++) key = key " " $i
    keys[++count] = key
    in_block = 1
    next
}

/^\+/ {
    if (in_block) fail("continued capacitor line: " $0)
}

{
    if (in_block) {
        flush()
        in_block = 0
        block_done = 1
    }
    print
}

END {
    if (failed) exit 1
    if (in_block) flush()
}
' "$1"
