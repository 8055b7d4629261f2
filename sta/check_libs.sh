#!/usr/bin/env bash
set -euo pipefail

if (( $# != 2 )); then
    echo "usage: $0 LIB_DIR BUILD_DIR" >&2
    exit 2
fi

script_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(dirname "$script_dir")
map_script=$root/synth/map.tcl
design=$root/synth/comparator.v
read_script=$script_dir/read_all.tcl
lib_dir=$(realpath -m "$1")
build_dir=$(realpath -m "$2")

# ABC's default script runs scorr, which prints this line for every
# combinational network. It is the one tool message let through, matched whole.
abc_scorr_notice='ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").'

temp_dirs=()
trap 'rm -rf "${temp_dirs[@]}"' EXIT

fail() {
    echo "check_libs: FAIL: $*" >&2
    exit 1
}

# LOG SCAN
# Prints every line of a log that contains "warning" or "error" in any case,
# after the paths listed in the strip file have been cut out of it, so that a
# path of ours that happens to contain either word does not count.
scan_log() {
    local log=$1 strip_file=$2
    awk -v notice="$abc_scorr_notice" '
        NR == FNR { strip[++count] = $0; next }
        $0 == notice { next }
        {
            line = $0
            for (i = 1; i <= count; i++) {
                while ((at = index(line, strip[i])) > 0) {
                    line = substr(line, 1, at - 1) substr(line, at + length(strip[i]))
                }
            }
            if (tolower(line) ~ /warning|error/) {
                printf "%s:%d: %s\n", FILENAME, FNR, $0
            }
        }' "$strip_file" "$log"
}

# TOOL RUN
run_tool() {
    local tool=$1 log=$2 strip_file=$3
    shift 3
    local status=0
    "$@" > "$log" 2>&1 || status=$?

    local findings
    findings=$(scan_log "$log" "$strip_file")
    if (( status != 0 )); then
        if [[ -z $findings ]]; then
            findings="$log:$(wc -l < "$log"): $(tail -n 1 "$log")"
        fi
        fail "$tool exited with status $status"$'\n'"$findings"
    fi
    if [[ -n $findings ]]; then
        fail "$tool output has warnings or errors"$'\n'"$findings"
    fi
}

# Prints the first capture of a sed pattern in a log, or fails.
read_figure() {
    local log=$1 pattern=$2 what=$3
    local value
    value=$(sed -n -E "s/^${pattern}\$/\\1/p" "$log" | head -n 1)
    [[ -n $value ]] || fail "$log: no line with the $what"
    echo "$value"
}

# TOOLS AND INPUTS
for tool in yosys yosys-abc sta awk realpath; do
    command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done
for file in "$map_script" "$design" "$read_script"; do
    [[ -f $file ]] || fail "$file is missing"
done
[[ -d $lib_dir ]] || fail "$1 is not a folder"

shopt -s nullglob
merged_files=("$lib_dir"/*__*.lib)
shopt -u nullglob
(( ${#merged_files[@]} > 0 )) || fail "no merged library $1/*__*.lib"

mkdir -p "$build_dir"

for merged in "${merged_files[@]}"; do
    name=$(basename "$merged" .lib)
    library=${name%%__*}
    corner=${name#*__}
    cell_dir=$lib_dir/$library/$corner

    shopt -s nullglob
    cell_files=("$cell_dir"/*.lib)
    shopt -u nullglob
    (( ${#cell_files[@]} > 0 )) || fail "no per-cell Liberty files in $cell_dir for $merged"

    out=$build_dir/$name
    rm -rf "$out"
    mkdir -p "$out"
    netlist=$out/comparator.v

    # ABC hangs when TERM is unset or dumb and TMPDIR is longer than about 40
    # characters. Yosys also keeps ABC's copy of each Liberty file in an SCL
    # cache under TMPDIR that is keyed on path and mtime, not content, so every
    # Yosys run gets its own short TMPDIR.
    map_tmp=$(mktemp -d /tmp/fawave-map.XXXXXX)
    temp_dirs+=("$map_tmp")

    # PATHS OF OURS IN TOOL OUTPUT
    strip_file=$out/paths.txt
    printf '%s\n' "$root" "$lib_dir" "$build_dir" "$map_tmp" "$map_script" "$design" \
        "$read_script" "$merged" "$netlist" "${cell_files[@]}" \
        | awk '{ print length($0) "\t" $0 }' | sort -rn | cut -f 2- > "$strip_file"

    # EVERY PER-CELL FILE
    # One OpenSTA session per file, because every file of a corner may carry the
    # same library name and a second library of one name is a warning.
    files_read=0
    for cell_file in "${cell_files[@]}"; do
        log=$out/sta_$(basename "$cell_file" .lib).log
        run_tool OpenSTA "$log" "$strip_file" \
            env STA_LIBERTY_FILES="$cell_file" sta -no_init -no_splash -exit "$read_script"
        count=$(read_figure "$log" 'liberty files read: ([0-9]+)' "Liberty file count")
        (( count == 1 )) || fail "$log: read $count Liberty files, expected 1"
        read_figure "$log" '(read_all finished)' "end marker" > /dev/null
        files_read=$(( files_read + count ))
    done

    # MAP
    run_tool Yosys "$out/yosys.log" "$strip_file" \
        env TMPDIR="$map_tmp" yosys -c "$map_script" -- "$merged" "$design" "$netlist"
    [[ -s $netlist ]] || fail "mapped netlist $netlist is missing or empty"
    mapped=$(read_figure "$out/yosys.log" 'mapped cells: ([0-9]+)' "mapped cell count")
    (( mapped > 0 )) || fail "$out/yosys.log: the comparator mapped to zero cells"
    assign_logic=$(grep -n -E '^[[:space:]]*assign .*[~&|^?+]' "$netlist" || true)
    if [[ -n $assign_logic ]]; then
        fail "$netlist has logic left in assign statements"$'\n'"$assign_logic"
    fi

    # LIBRARY AS ABC READS IT
    # Yosys converts the library for ABC with ABC's messages hidden, so the
    # same reader is run here once with skipped cells listed.
    run_tool ABC "$out/abc.log" "$strip_file" yosys-abc -c "read_lib -w \"$merged\""
    read_figure "$out/abc.log" 'Library .* has ([0-9]+) cells .*' "ABC cell count" > /dev/null

    # MERGED LIBRARY AND MAPPED NETLIST
    log=$out/sta.log
    run_tool OpenSTA "$log" "$strip_file" \
        env STA_LIBERTY_FILES="$merged" STA_NETLIST="$netlist" \
        sta -no_init -no_splash -exit "$read_script"
    count=$(read_figure "$log" 'liberty files read: ([0-9]+)' "Liberty file count")
    (( count == 1 )) || fail "$log: read $count Liberty files, expected 1"
    read_figure "$log" '(read_all finished)' "end marker" > /dev/null
    files_read=$(( files_read + count ))
    linked=$(read_figure "$log" 'instances linked: ([0-9]+)' "linked instance count")
    (( linked == mapped )) || fail "$log: $linked instances linked, but Yosys mapped $mapped cells"
    delay=$(read_figure "$log" 'worst path delay: ([0-9.]+) ps' "worst path delay")

    rm -rf "$map_tmp"
    echo "$name: $files_read Liberty files read, $mapped cells mapped, worst path delay $delay ps"
done
