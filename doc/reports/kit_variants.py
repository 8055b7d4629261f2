#!/usr/bin/env python3
"""usage: doc/reports/kit_variants.py CELL LIBRARY CORNER VARIANT WORK [--summary CSV] [--cpu LIST] [--fawave ROOT]
(from the project root, which is also the default ROOT)

Runs `fawave point` at every grid point of the kit's timing tables of one cell and writes the error of
each entry against the kit to WORK/VARIANT/entries.csv. VARIANT is one of baseline, binned, plain,
ramp0100, ramp1090, out40, out60, trans1090; the last three read WORK/baseline/point.txt and run nothing.
--summary adds or replaces the rows of this cell, corner and variant in a summary CSV.
"""
import argparse
import csv
import fcntl
import math
import os
import re
import shlex
import subprocess
import sys
import time

import numpy

import kit_consistency

KINDS = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
SIMULATED = {
    "baseline": [],
    "binned": ["--models", "{pdk}/sky130A/libs.tech/ngspice/sky130.lib.spice"],
    "plain": ["--netlist", "plain"],
    "ramp0100": [],
    "ramp1090": [],
}
SLEW_SCALE = {"ramp0100": 0.6, "ramp1090": 0.75}
DERIVED = ["out40", "out60", "trans1090"]
FRACTIONS_USED = [0.1, 0.4, 0.5, 0.6, 0.9]
LONGEST_COMMAND = 4000
SUMMARY_FIELDS = ["cell", "library", "corner", "variant", "kind", "median_signed_pct", "median_abs_pct", "entries",
                  "failed", "status", "wall_s", "fawave_commit", "script"]


class RunError(Exception):
    pass


class Incomplete(Exception):
    pass


class SimulationFailed(RunError):
    def __init__(self, message, wall):
        super().__init__(message)
        self.wall = wall


# KIT TABLES
# The Liberty reader of the report's generator, so both scripts read the kit's tables the same way.
def kit_tables(path, cell):
    """Timing tables of the cell: a list of dicts with pin, related_pin, sense, kind, slews, loads, values."""
    try:
        groups = kit_consistency.timing_tables(path, cell)
    except kit_consistency.StudyError as error:
        raise RunError(str(error))
    tables = []
    for (pin, related_pin, sense, when, _), kinds in groups.items():
        for required, value in (("related_pin", related_pin), ("timing_sense", sense)):
            if not value:
                raise RunError(f"{path}: a timing group of {cell} pin {pin} has no {required}")
        if when:
            raise RunError(f"{path}: {cell} pin {pin} has a timing group with a when, which this comparison "
                           "does not map to a side state")
        for kind, (slews, loads, values) in kinds.items():
            tables.append({"pin": pin, "related_pin": related_pin, "sense": sense, "kind": kind,
                           "slews": slews, "loads": loads, "values": numpy.array(values)})
    return tables


# FAWAVE RUNS

def grid_points(tables):
    points = []
    for table in tables:
        for slew in table["slews"]:
            for load in table["loads"]:
                if (slew, load) not in points:
                    points.append((slew, load))
    return points


def point_commands(arguments, points, extra):
    scale = SLEW_SCALE.get(arguments.variant, 1.0)
    base = ["taskset", "-c", arguments.cpu, "build/fawave", "point", "--cell", arguments.cell,
            "--library", arguments.library, "--corner", arguments.corner]
    chunks, current = [], []
    for point in points:
        trial = current + [point]
        if current and len(" ".join(base + extra) + " --work " + arguments.work) + 40 * len(trial) > LONGEST_COMMAND:
            chunks.append(current)
            trial = [point]
        current = trial
    chunks.append(current)
    commands = []
    for number, chunk in enumerate(chunks):
        folder = os.path.join(arguments.work, arguments.variant, f"part{number}")
        command = list(base)
        for slew, load in chunk:
            command += ["--slew", repr(slew * scale), "--load", repr(load)]
        commands.append((chunk, command + extra + ["--work", folder]))
    return commands


POINT_HEADER = re.compile(r"# arc slew_(\S+) load_(\S+) delay_(\S+) transition_(\S+) edge_(\S+) again longer "
                          r"ecsm_(\S+)\(([^()]*)\)")
# the kit's tables are in ns and pF, so a print in other units is refused
POINT_UNITS = ("ns", "pF", "ns", "ns", "ns", "ns")


def read_points(text, source):
    """Rows of a `fawave point` print keyed by arc, in the order of the points given."""
    lines = text.splitlines()
    header = POINT_HEADER.fullmatch(lines[0]) if lines else None
    if not header:
        raise RunError(f"{source}: no header line naming the units (# arc slew_ns load_pF delay_ns ...)")
    if header.groups()[:6] != POINT_UNITS:
        raise RunError(f"{source}: units {' '.join(header.groups()[:6])}, not {' '.join(POINT_UNITS)}")
    try:
        fractions = [float(value) for value in header.group(7).split()]
    except ValueError:
        raise RunError(f"{source}: a fraction of the header is not a number")
    missing = [f for f in FRACTIONS_USED if f not in fractions]
    if missing:
        raise RunError(f"{source}: the header has no ecsm column for {', '.join(map(str, missing))}")
    arcs = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 8 + len(fractions):
            raise RunError(f"{source}:{number}: {len(fields)} fields, not {8 + len(fractions)}")
        try:
            values = [float(value) for value in fields[1:]]
        except ValueError:
            raise RunError(f"{source}:{number}: a field is not a number")
        arcs.setdefault(fields[0], []).append({"slew": values[0], "load": values[1], "delay": values[2],
                                               "transition": values[3],
                                               "ecsm": dict(zip(fractions, values[7:])), "line": line})
    if not arcs:
        raise RunError(f"{source}: no arc lines")
    return arcs


def simulate(arguments, points, pdk):
    extra = [part.format(pdk=pdk) for part in SIMULATED[arguments.variant]]
    folder = os.path.join(arguments.work, arguments.variant)
    os.makedirs(folder, exist_ok=True)
    printed, commands, started = [], [], time.monotonic()
    for chunk, command in point_commands(arguments, points, extra):
        line = "cd " + shlex.quote(arguments.fawave) + " && " + shlex.join(command)
        commands.append(line)
        print(f"running {len(chunk)} points: {line[:160]} ...", file=sys.stderr)
        result = subprocess.run(command, cwd=arguments.fawave, capture_output=True, text=True)
        if result.returncode != 0:
            last = (result.stderr.strip().splitlines() or ["no message"])[-1]
            raise SimulationFailed(f"fawave point exited {result.returncode}: {last}", time.monotonic() - started)
        printed.append((chunk, result.stdout))
    wall = time.monotonic() - started

    # MERGE THE PARTS
    header = None
    merged = {}
    for chunk, text in printed:
        arcs = read_points(text, f"fawave point ({arguments.variant})")
        header = header or text.splitlines()[0]
        for arc, rows in arcs.items():
            if len(rows) != len(chunk):
                raise RunError(f"fawave point printed {len(rows)} rows of {arc}, not {len(chunk)}")
            merged.setdefault(arc, []).extend(rows)
    with open(os.path.join(folder, "point.txt"), "w") as stream:
        stream.write(header + "\n")
        for arc, rows in merged.items():
            stream.writelines(row["line"] + "\n" for row in rows)
    with open(os.path.join(folder, "command.txt"), "w") as stream:
        stream.write("\n".join(commands) + f"\nwall_s {wall:.1f}\n")
    return merged, wall


def load_baseline(arguments):
    path = os.path.join(arguments.work, "baseline", "point.txt")
    if not os.path.exists(path):
        raise RunError(f"{path}: missing, so run the baseline variant first")
    return read_points(open(path).read(), path)


# COMPARISON

def measure(row, variant):
    ecsm = row["ecsm"]
    if variant == "out40":
        return ecsm[0.4], row["transition"]
    if variant == "out60":
        return ecsm[0.6], row["transition"]
    if variant == "trans1090":
        return row["delay"], 0.75 * abs(ecsm[0.9] - ecsm[0.1])
    return row["delay"], row["transition"]


def matching_arcs(arcs, table):
    output_edge = "rise" if table["kind"] in ("cell_rise", "rise_transition") else "fall"
    input_edges = {"positive_unate": [output_edge],
                   "negative_unate": ["fall" if output_edge == "rise" else "rise"],
                   "non_unate": ["rise", "fall"]}.get(table["sense"])
    if input_edges is None:
        raise RunError(f"timing_sense {table['sense']} of {table['related_pin']} is not one this comparison reads")
    names = [name for name in arcs
             if any(name == f"{table['related_pin']}_{edge}_{table['pin']}_{output_edge}"
                    or name.startswith(f"{table['related_pin']}_{edge}_{table['pin']}_{output_edge}_")
                    for edge in input_edges)]
    if not names:
        raise RunError(f"no simulated arc for {table['related_pin']} to {table['pin']} {output_edge} "
                       f"({table['sense']}); arcs are {', '.join(arcs)}")
    return names


def compare(arguments, tables, arcs, points):
    scale = SLEW_SCALE.get(arguments.variant, 1.0)
    for name, rows in arcs.items():
        if len(rows) != len(points):
            raise RunError(f"{name} has {len(rows)} points, not {len(points)}")
        for row, (slew, load) in zip(rows, points):
            if not (math.isclose(row["slew"], slew * scale, rel_tol=1e-6)
                    and math.isclose(row["load"], load, rel_tol=1e-6)):
                raise RunError(f"{name} prints slew {row['slew']}, load {row['load']} where {slew * scale}, {load} "
                               "was given")
            if abs(row["ecsm"][0.5] - row["delay"]) > 1e-6:
                raise RunError(f"{name} at slew {slew}, load {load}: the 0.5 crossing is not the delay")
    index = {point: number for number, point in enumerate(points)}

    # SLOWEST SIDE STATE PER ENTRY
    entries = []
    for table in tables:
        names = matching_arcs(arcs, table)
        delay_kind = table["kind"].startswith("cell_")
        for i, slew in enumerate(table["slews"]):
            for j, load in enumerate(table["loads"]):
                candidates = []
                for name in names:
                    delay, transition = measure(arcs[name][index[(slew, load)]], arguments.variant)
                    candidates.append((delay, transition, name))
                kit = table["values"][i, j]
                entry = {"pin": table["related_pin"], "sense": table["sense"], "kind": table["kind"],
                         "slew": slew, "load": load, "kit": kit}
                finite = [c for c in candidates if math.isfinite(c[0]) and math.isfinite(c[1]) and c[1] > 0]
                if len(finite) != len(candidates):
                    failed = [c[2] for c in candidates if c not in finite]
                    entries.append({**entry, "ours": "", "error_pct": "", "arc": "FAILED " + " ".join(failed),
                                    "largest_transition": "", "largest_error_pct": ""})
                    continue
                slowest = max(finite)
                ours = slowest[0] if delay_kind else slowest[1]
                largest = max(c[1] for c in finite)
                entries.append({**entry, "ours": ours, "error_pct": 100 * (ours - kit) / kit, "arc": slowest[2],
                                "largest_transition": "" if delay_kind else largest,
                                "largest_error_pct": "" if delay_kind else 100 * (largest - kit) / kit})
    return entries


def medians(entries):
    rows = []
    for kind in KINDS + ["all"]:
        chosen = [e for e in entries if kind in ("all", e["kind"])]
        errors = numpy.array([e["error_pct"] for e in chosen if e["error_pct"] != ""], dtype=float)
        failed = sum(1 for e in chosen if e["error_pct"] == "")
        if not len(errors):
            rows.append((kind, math.nan, math.nan, 0, failed))
            continue
        rows.append((kind, float(numpy.median(errors)), float(numpy.median(numpy.abs(errors))), len(errors), failed))
    for kind in ("rise_transition", "fall_transition"):
        chosen = [e for e in entries if e["kind"] == kind and e["largest_error_pct"] != ""]
        if any(e["largest_transition"] != e["ours"] for e in chosen):
            errors = numpy.array([e["largest_error_pct"] for e in chosen], dtype=float)
            rows.append((kind + " largest", float(numpy.median(errors)), float(numpy.median(numpy.abs(errors))),
                         len(errors), 0))
    return rows


def write_summary(path, arguments, rows, wall, status):
    commit = subprocess.run(["git", "-C", arguments.fawave, "log", "-1", "--format=%h"], capture_output=True,
                            text=True)
    if commit.returncode != 0:
        raise RunError(f"git log in {arguments.fawave}: {commit.stderr.strip()}")
    script = shlex.join(["python3", sys.argv[0]] + sys.argv[1:])
    key = (arguments.cell, arguments.library, arguments.corner, arguments.variant)
    new = [{"cell": arguments.cell, "library": arguments.library, "corner": arguments.corner,
            "variant": arguments.variant, "kind": kind,
            "median_signed_pct": "" if math.isnan(signed) else f"{signed:.2f}",
            "median_abs_pct": "" if math.isnan(absolute) else f"{absolute:.2f}",
            "entries": count, "failed": failed, "status": status,
            "wall_s": f"{wall:.0f}" if wall is not None else "",
            "fawave_commit": commit.stdout.strip(), "script": script}
           for kind, signed, absolute, count, failed in rows]

    # Two runs can finish together, so the file is read and rewritten under one lock.
    with open(path, "a+", newline="") as stream:
        fcntl.flock(stream, fcntl.LOCK_EX)
        stream.seek(0)
        kept = []
        if stream.read(1):
            stream.seek(0)
            reader = csv.DictReader(stream)
            if reader.fieldnames != SUMMARY_FIELDS:
                raise RunError(f"{path}: the columns are not {', '.join(SUMMARY_FIELDS)}")
            kept = list(reader)
        keys = [(r["cell"], r["library"], r["corner"], r["variant"]) for r in kept]
        place = keys.index(key) if key in keys else len(kept)
        kept = [r for r, k in zip(kept, keys) if k != key]
        kept[place:place] = new
        stream.seek(0)
        stream.truncate()
        writer = csv.DictWriter(stream, fieldnames=SUMMARY_FIELDS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(kept)


def main():
    parser = argparse.ArgumentParser(usage=__doc__.splitlines()[0].removeprefix("usage: "))
    parser.add_argument("cell")
    parser.add_argument("library", choices=["hd", "hdll"])
    parser.add_argument("corner")
    parser.add_argument("variant", choices=list(SIMULATED) + DERIVED)
    parser.add_argument("work")
    parser.add_argument("--summary")
    parser.add_argument("--cpu", default="6")
    parser.add_argument("--fawave", default=".")
    arguments = parser.parse_args()
    arguments.work = os.path.abspath(arguments.work)

    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RunError("PDK_ROOT is not set")
    name = f"sky130_fd_sc_{arguments.library}"
    lib_path = os.path.join(pdk, "sky130A", "libs.ref", name, "lib", f"{name}__{arguments.corner}.lib")
    tables = kit_tables(lib_path, f"{name}__{arguments.cell}")
    points = grid_points(tables)
    if not os.path.exists(os.path.join(arguments.fawave, "build", "fawave")):
        raise RunError(f"{arguments.fawave}/build/fawave: missing")

    if arguments.variant in DERIVED:
        arcs = load_baseline(arguments)
        wall = None
    else:
        try:
            arcs, wall = simulate(arguments, points, pdk)
        except SimulationFailed as error:
            if arguments.summary:
                rows = [(kind, math.nan, math.nan, 0,
                         sum(len(t["slews"]) * len(t["loads"]) for t in tables if kind in ("all", t["kind"])))
                        for kind in KINDS + ["all"]]
                write_summary(arguments.summary, arguments, rows, error.wall, f"failed: {error}")
            raise
    entries = compare(arguments, tables, arcs, points)

    folder = os.path.join(arguments.work, arguments.variant)
    os.makedirs(folder, exist_ok=True)
    fields = ["pin", "sense", "kind", "slew", "load", "ours", "kit", "error_pct", "arc", "largest_transition",
              "largest_error_pct"]
    with open(os.path.join(folder, "entries.csv"), "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=fields, lineterminator="\n")
        writer.writeheader()
        writer.writerows(entries)

    rows = medians(entries)
    print(f"{arguments.cell} {arguments.library} {arguments.corner} {arguments.variant}"
          + (f", {wall:.0f} s of wall time" if wall is not None else ", from the baseline run"))
    print(f"{'kind':<24} {'signed %':>9} {'abs %':>8} {'entries':>8} {'failed':>7}")
    for kind, signed, absolute, count, failed in rows:
        print(f"{kind:<24} {signed:9.2f} {absolute:8.2f} {count:8d} {failed:7d}")
    if arguments.summary:
        status = "done" if not any(failed for *_, failed in rows) else "incomplete"
        write_summary(arguments.summary, arguments, rows, wall, status)
    if any(failed for *_, failed in rows):
        raise Incomplete(f"{sum(1 for e in entries if e['error_pct'] == '')} entries failed, see "
                         f"{os.path.join(folder, 'entries.csv')}")


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        print(f"kit_variants.py: {error}", file=sys.stderr)
        sys.exit(2)
    except Incomplete as error:
        print(f"kit_variants.py: {error}", file=sys.stderr)
        sys.exit(1)
