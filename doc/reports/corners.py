#!/usr/bin/env python3
"""Writes doc/reports/corners.md from one char run of buf_1 and inv_1 at the missing hdll points.

usage: doc/reports/corners.py WORK LOG COMMIT [OUTPUT]
WORK is the run's --work folder, which holds report.CORNER.json for every corner; LOG is the run's
printed output, whose first line is the command (with `taskset -c LIST` before it where the run was
held to some cores) and whose last lines are the summary and the `time` figures; COMMIT is the commit whose build ran, which must be in the checked-out history;
the report names it. The points are the ones `build/fawave corners --json` lists as missing from hdll
and inside the span of their model corner; a point without a report, or a cell without an entry,
fails.
"""
import json
import os
import re
import subprocess
import sys
from datetime import datetime, timezone

CELLS = ["buf_1", "inv_1"]
LIBRARIES = {"hd": "sky130_fd_sc_hd", "hdll": "sky130_fd_sc_hdll"}


def fail(message):
    sys.exit(f"corners.py: {message}")


def in_span_points():
    listing = json.loads(subprocess.run(["build/fawave", "corners", "--json"], capture_output=True, text=True,
                                        check=True).stdout)
    points = [c["name"] for c in listing["hdll"]["missing"] if c["inside"]]
    shipped_hd = {c["name"] for c in listing["hd"]["shipped"]}
    if len(points) != 19:
        fail(f"fawave corners lists {len(points)} in-span points that hdll lacks, not 19")
    return points, shipped_hd


def held_cores(line):
    """The command of the log's first line and the cores it ran on: those of a leading `taskset -c LIST`,
    else every core of this machine."""
    match = re.match(r"^taskset -c ([0-9,-]+) (build/fawave char .*)$", line)
    if not match:
        if not line.startswith("build/fawave char "):
            fail(f"the first line is not the char command: {line[:60]}")
        return line, os.cpu_count(), "as nproc counts them"
    cores = set()
    for part in match.group(1).split(","):
        ends = part.split("-")
        if len(ends) > 2 or not all(end.isdigit() for end in ends) or int(ends[0]) > int(ends[-1]):
            fail(f"taskset core list {match.group(1)} does not parse")
        cores.update(range(int(ends[0]), int(ends[-1]) + 1))
    return match.group(2), len(cores), f"held by taskset -c {match.group(1)}"


def grid_text(entry):
    return ", ".join(f"{len(g['slews'])} x {len(g['loads'])}" for g in entry["groups"])


def main():
    if len(sys.argv) < 4:
        sys.exit(__doc__)
    work, log_path, commit = sys.argv[1], sys.argv[2], sys.argv[3]
    output = sys.argv[4] if len(sys.argv) > 4 else "doc/reports/corners.md"
    log = open(log_path).read().splitlines()
    if not log:
        fail(f"{log_path}: empty")
    command, cores, held = held_cores(log[0])
    summary = [line for line in log if re.match(r"^\d+ cells written, \d+ left out(: .*)?$", line)]
    if len(summary) != 1:
        fail(f"{log_path}: no summary line of written and left-out cells")
    if not summary[0].startswith(f"{sum(1 for r in log if ' LEFT OUT: ' not in r and re.match(r'^sky130_fd_sc_', r))} cells written"):
        fail(f"{log_path}: the summary line does not count the cell lines above it")
    wall = re.search(r"^real\s+(\d+)m([\d.]+)s$", "\n".join(log), re.M)
    if not wall:
        fail(f"{log_path}: no `time` line")
    wall_s = int(wall.group(1)) * 60 + float(wall.group(2))
    parsed = subprocess.run(["git", "rev-parse", "--short", "--verify", "--quiet", commit + "^{commit}"],
                            capture_output=True, text=True)
    if parsed.returncode != 0:
        fail(f"{commit} is not a commit of this repository")
    commit = parsed.stdout.strip()
    if subprocess.run(["git", "merge-base", "--is-ancestor", commit, "HEAD"]).returncode != 0:
        fail(f"{commit} is not in the checked-out history, so the run is not of this code's past")
    date = datetime.fromtimestamp(os.path.getmtime(log_path), timezone.utc).strftime("%Y-%m-%d")

    points, shipped_hd = in_span_points()
    rows = []
    for corner in points:
        path = os.path.join(work, f"report.{corner}.json")
        if not os.path.exists(path):
            fail(f"{path}: no report for {corner}")
        entries = {e["cell"]: e for e in json.load(open(path))}
        for library, name in LIBRARIES.items():
            for cell in CELLS:
                entry = entries.get(f"{name}__{cell}")
                if entry is None:
                    fail(f"{path}: no entry for {name}__{cell}")
                rows.append((library, corner, cell, entry))

    session_s = sum(e["session_seconds"] for *_, e in rows)
    written = sum(1 for *_, e in rows if e["written"])
    longer_points = sum(e["run_longer"] for *_, e in rows)
    longer_runs = sum(e["longer_runs"] + e["capacitance_longer_runs"] for *_, e in rows)
    transients = sum(e["transients"] for *_, e in rows)
    split = [(l, c, cell) for l, c, cell, e in rows if e["split_arc_rounds"] > 0]
    largest = max(rows, key=lambda r: r[3]["largest_arc_round"])
    worst = max(rows, key=lambda r: r[3]["unseen_ratio"])
    over_slew = sum(1 for *_, e in rows if e["largest_transition"] > e["largest_slew"])

    run = (f"`{command}` at commit {commit}, {date}, on {cores} cores {held}, "
           f"{wall_s / 60:.1f} min of wall time")
    lines = [
        "# Corners off the typical section: buf_1 and inv_1 at the 19 points hdll lacks",
        "",
        f"Generated by doc/reports/corners.py from the run below; do not edit. Run: {run}.",
        "",
        "The points are the 19 that `fawave corners` lists as missing from hdll and inside the span of supplies "
        "and temperatures the headers ship for their model corner. hd ships 13 of them; at the other 6 "
        "(marked missing) the hd run, like every hdll run here, takes its header and starting grid from the "
        "nearest shipped point of the same model corner. No library from this run is committed and none is "
        "signed off: signoff/pending keeps the corner rows.",
        "",
        "## Summary",
        "",
        f"- {len(rows)} cell runs, {written} written and {len(rows) - written} left out by the bound"
        + (": " + ", ".join(f"{l} {cell} at {c} ({e['unseen_ratio']:.2f} of the bound)" for l, c, cell, e in rows
                            if not e["written"]) if written < len(rows) else "")
        + f"; {transients} timing transients, {session_s / 3600:.2f} hours of ngspice session time.",
        f"- Longer runs (the output had ended short of the last ECSM fraction at the stop time): {longer_points} "
        f"timing points needed them, {longer_runs} runs in all, capacitance sweeps included.",
        f"- The most points one edge arc ran in one round: {largest[3]['largest_arc_round']} "
        f"({largest[0]} {largest[2]} at {largest[1]}); arc rounds split into several sweeps of at most 900 "
        f"points: {sum(r[3]['split_arc_rounds'] for r in rows)}"
        + (f", in {', '.join(f'{l} {cell} at {c}' for l, c, cell in split)}" if split else "") + ".",
        f"- Worst unseen-point figure: {worst[3]['unseen_ratio']:.2f} of the bound ({worst[0]} {worst[2]} at "
        f"{worst[1]}, {worst[3]['unseen_where']}: {worst[3]['unseen_pct']:.2f} % / {worst[3]['unseen_ps']:.2f} ps).",
        f"- {over_slew} of the {len(rows)} cell runs write a transition above the largest slew of their own "
        "index; the next stage's lookup extrapolates there (design review GRID-SLOW).",
        "",
        "## Per point",
        "",
        "Grids are slews by loads after refinement; points are per edge arc over all rounds. Longer: timing "
        "points that ran again with twice the stop time, and the longer runs of those and of the capacitance "
        "sweeps. Largest round: the most points one edge arc ran in one round (a sweep holds at most 900). "
        "Unseen: the worst error at the unseen points over delay, transition and ECSM, as a share of the "
        "specification's 5 % or 2 ps. Transitions: the largest written transition against the largest slew "
        "of the index, in ns. Session time is ngspice's, one thread a session.",
        "",
        "| library | corner | shipped by the library | cell | grid | points | rounds | transients | run again (step) | longer "
        "(points / runs) | largest round | unseen | worst at | largest transition / slew | session s | written |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for library, corner, cell, e in rows:
        lines.append(
            f"| {library} | {corner} | {'yes' if library == 'hd' and corner in shipped_hd else 'no'} | {cell} | "
            f"{grid_text(e)} | {e['points']} | {e['rounds']} | {e['transients']} | {e['run_again']} | "
            f"{e['run_longer']} / {e['longer_runs'] + e['capacitance_longer_runs']} | {e['largest_arc_round']} | "
            f"{e['unseen_ratio']:.2f} | {e['unseen_where']}: {e['unseen_pct']:.2f} % / {e['unseen_ps']:.2f} ps | "
            f"{e['largest_transition']:.3f} / {e['largest_slew']:.3f} | {e['session_seconds']:.0f} | "
            f"{'yes' if e['written'] else 'LEFT OUT: ' + e['reason']} |")
    lines.append("")
    with open(output, "w") as out:
        out.write("\n".join(lines))


if __name__ == "__main__":
    main()
