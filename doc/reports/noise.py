#!/usr/bin/env python3
"""Writes doc/reports/noise.md from the reports that `fawave noise --check` wrote for xnor2_1.

usage: doc/reports/noise.py FOLDER COMMIT RUN [OUTPUT]
FOLDER holds CELL.CORNER.json for both twins at both locked corners (reports/noise after make check,
where the signoff noise benches write them); COMMIT is the commit whose build ran, which must be in the
checked-out history; RUN says in a few words which run it was. A missing report, or one without its
check figures, fails.
"""
import json
import os
import subprocess
import sys

CELLS = ["sky130_fd_sc_hd__xnor2_1", "sky130_fd_sc_hdll__xnor2_1"]
CORNERS = ["tt_025C_1v80", "tt_100C_1v80"]
BOUNDS = [("density_error_pct", "output density against ngspice .noise, worst over the grid", "%", 5),
          ("share_error_pp", "device share against ngspice's per-device contributions, worst", "pp", 2),
          ("gain_error_pct", "gain against ngspice .ac, worst over its sweep", "%", 1),
          ("jitter_error_ratio", "jitter against ngspice's own noise integral over a direct transient's slope, error over max(5 %, 1 fs)", "", 1),
          ("input_referred_error_pct", "input-referred density at the band's centre", "%", 1)]


def fail(message):
    sys.exit(f"noise.py: {message}")


def load(folder):
    reports = {}
    for cell in CELLS:
        for corner in CORNERS:
            path = os.path.join(folder, f"{cell}.{corner}.json")
            if not os.path.exists(path):
                fail(f"{path} is missing")
            with open(path) as file:
                report = json.load(file)
            if not report.get("checked") or "check" not in report:
                fail(f"{path} has no check figures (run fawave noise with --check)")
            reports[(cell, corner)] = report
    return reports


def shares(report, frequency):
    csv = report["_csv"]
    header = csv[0].split(",")
    rows = [[float(x) for x in line.split(",")] for line in csv[1:] if line]
    row = min(rows, key=lambda r: abs(r[0] / frequency - 1))
    models = {d["card"]: d["model"].replace("sky130_fd_pr__", "") for d in report["devices"]}
    ranked = sorted(((row[header.index(f"{card}_share")], f"{card} ({model})") for card, model in models.items()), reverse=True)
    return row[0], ranked[:3]


def main():
    if len(sys.argv) not in (4, 5):
        fail("usage: doc/reports/noise.py FOLDER COMMIT RUN [OUTPUT]")
    folder, commit, run = sys.argv[1:4]
    output = sys.argv[4] if len(sys.argv) == 5 else "doc/reports/noise.md"
    found = subprocess.run(["git", "rev-parse", "--verify", "--quiet", commit + "^{commit}"], capture_output=True, text=True)
    if found.returncode != 0:
        fail(f"commit {commit} is not in this history")
    commit = found.stdout.strip()[:7]
    reports = load(folder)
    for (cell, corner), report in reports.items():
        with open(os.path.join(folder, f"{cell}.{corner}.csv")) as file:
            report["_csv"] = file.read().splitlines()

    first = reports[(CELLS[0], CORNERS[0])]
    lines = ["# Noise of xnor2_1 at its switching bias", "",
             f"This report is written by doc/reports/noise.py from the reports that `fawave noise --check` wrote at {commit} "
             f"in {run}, one run per twin and corner. "
             f"Each run takes the arc {first['arc']}, the band {first['fmin_hz']:g} to {first['fmax_hz']:g} Hz at 20 "
             "points a decade, and the middle slew and load of the kit's grid for that arc. The method is in doc/noise.md.", "",
             "## Figures", "",
             "| cell | corner | bias (V) | slew (ns) | load (fF) | RMS noise (mV) | jitter, Y rise (ps) | jitter, Y fall (ps) |",
             "|---|---|---|---|---|---|---|---|"]
    for cell in CELLS:
        for corner in CORNERS:
            r = reports[(cell, corner)]
            jitter = {e["output_edge"]: e["jitter_s"] for e in r["edges"]}
            lines.append(f"| {cell} | {corner} | {r['bias']['input_v']:.6f} | {r['slew_s'] * 1e9:.6g} | "
                         f"{r['load_f'] * 1e15:.5g} | {r['rms_noise_v'] * 1e3:.4g} | {jitter['rise'] * 1e12:.4g} | "
                         f"{jitter['fall'] * 1e12:.4g} |")
    lines += ["", "The three largest device shares of the output density at 1 kHz, 1 MHz and 1 GHz:", "",
              "| cell | corner | 1 kHz | 1 MHz | 1 GHz |", "|---|---|---|---|---|"]
    for cell in CELLS:
        for corner in CORNERS:
            r = reports[(cell, corner)]
            cells = []
            for frequency in (1e3, 1e6, 1e9):
                _, ranked = shares(r, frequency)
                cells.append(", ".join(f"{card} {share * 100:.1f} %" for share, card in ranked))
            lines.append(f"| {cell} | {corner} | " + " | ".join(cells) + " |")

    lines += ["", "## Checks against ngspice", "",
              "| figure | bound | " + " | ".join(f"{c.split('__')[0].replace('sky130_fd_sc_', '')} {k}" for c in CELLS for k in CORNERS) + " |",
              "|---|---|" + "---|" * (len(CELLS) * len(CORNERS))]
    for key, about, unit, bound in BOUNDS:
        values = [reports[(c, k)]["check"][key] for c in CELLS for k in CORNERS]
        worst = max(values)
        if worst > bound:
            fail(f"{key} is {worst} against its bound {bound}")
        lines.append(f"| {about} | {bound}{' ' + unit if unit else ''} | " + " | ".join(f"{v:.3g}" for v in values) + " |")
    checks = [reports[(c, k)]["resistor_check_pct"] for c in CELLS for k in CORNERS]
    lines += ["", "The drain-side and body resistors are stamped as 4kT/R. Against the device-level runs, at the top "
              f"of the grid, they agree within {max(checks):.2g} % at worst over the four runs.", ""]
    with open(output, "w") as file:
        file.write("\n".join(lines))
    print(f"{output}: {len(reports)} runs")


if __name__ == "__main__":
    main()
