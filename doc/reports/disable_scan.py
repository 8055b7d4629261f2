#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import os
import re
import shlex
import statistics
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit_consistency as liberty  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
LIBRARIES = ["hd", "hdll"]
CORNER = "tt_025C_1v80"
PROCESS = "tt"
VDD = 1.8
TEMPERATURE = 25
BASE = "einvp_2"
FRACTIONS = [0.5, 0.4, 0.3, 0.25, 0.2, 0.15, 0.14, 0.13, 0.12, 0.11, 0.1, 0.09, 0.08, 0.07, 0.05]
CHOSEN = ("rail", 0.08)
START = 50e-12           # TE starts to fall here
SETTLE = 2e-9            # run on after the ramp ends
LARGEST_STEP = 0.5e-12
STEPS_PER_RAMP = 40
PROCESSES = 2
MODELS = "{pdk}/sky130A/libs.tech/combined/sky130.lib.spice"
KIT_LIBERTY = {
    "hd": "{pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib",
    "hdll": "{pdk}/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__{corner}.lib.gz",
}
NETLIST = "build/extracted/{library}/sky130_fd_sc_{library}__{base}.spice"
WRITTEN = "sky130_fd_sc_{library}/{corner}/sky130_fd_sc_{library}__{base}.lib"

# Liberty's disable rise is Z leaving a low level, so A is high; a fall leaves a high level with A low.
EDGES = {"rise": {"a": VDD, "driven": 0.0, "table": "cell_rise"},
         "fall": {"a": 0.0, "driven": VDD, "table": "cell_fall"}}
HOLDS = ["mid", "rail"]
HOLD_NAMES = {"mid": "mid-supply", "rail": "opposite rail"}
DISABLE_TYPES = {"three_state_disable": ("cell_rise", "cell_fall"),
                 "three_state_disable_rise": ("cell_rise",),
                 "three_state_disable_fall": ("cell_fall",)}
TIME_UNITS = {"1ns": 1e-9, "1ps": 1e-12}


class ScanError(Exception):
    pass


def cell_name(library):
    return f"sky130_fd_sc_{library}__{BASE}"


def hold_voltage(hold, edge):
    if hold == "mid":
        return VDD / 2
    return VDD - EDGES[edge]["driven"]


# LIBERTY
def header(path):
    """The library attributes the ramp and the threshold are built from."""
    try:
        text = liberty.read_text(path)
    except liberty.StudyError as error:
        raise ScanError(str(error))
    first_cell = re.search(r"\bcell\s*\(", text)
    head = text[:first_cell.start()] if first_cell else text
    attributes = {}
    for name in ("slew_derate_from_library", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
                 "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall", "input_threshold_pct_fall"):
        match = re.search(r"\b" + name + r"\s*:\s*([^;\s]+)\s*;", head)
        if not match:
            raise ScanError(f"{path}: no {name} in the library header")
        try:
            attributes[name] = float(match.group(1))
        except ValueError:
            raise ScanError(f"{path}: {name} is not a number: {match.group(1)!r}")
    unit = re.search(r'\btime_unit\s*:\s*"?([^";\s]+)"?\s*;', head)
    if not unit or unit.group(1) not in TIME_UNITS:
        raise ScanError(f"{path}: time_unit is {unit.group(1) if unit else 'missing'}, not one of {', '.join(TIME_UNITS)}")
    rise = attributes["slew_upper_threshold_pct_rise"] - attributes["slew_lower_threshold_pct_rise"]
    fall = attributes["slew_upper_threshold_pct_fall"] - attributes["slew_lower_threshold_pct_fall"]
    if not math.isclose(rise, fall) or rise <= 0 or attributes["slew_derate_from_library"] <= 0:
        raise ScanError(f"{path}: slew thresholds or derate unusable for one ramp")
    return {"derate": attributes["slew_derate_from_library"],
            "ramp_per_slew": attributes["slew_derate_from_library"] / (rise / 100),
            "thresholds": (attributes["slew_lower_threshold_pct_fall"], attributes["slew_upper_threshold_pct_fall"]),
            "input_threshold": attributes["input_threshold_pct_fall"] / 100,
            "time_unit": TIME_UNITS[unit.group(1)]}


def disable_tables(path, cell):
    """{edge: (slews, first column, spread)} of the cell's disable delays; spread is the largest
    difference of a row's columns from its first, in % of the first."""
    try:
        groups = liberty.cell_group(liberty.read_text(path), cell, path)
    except liberty.StudyError as error:
        raise ScanError(str(error))
    found = {}
    for name, arguments, body in groups:
        if name != "pin" or not isinstance(body, list):
            continue
        for timing_name, _, timing in body:
            if timing_name != "timing" or not isinstance(timing, list):
                continue
            attributes = {key: value for key, arguments_, value in timing if arguments_ is None}
            kind = attributes.get("timing_type", "")
            if not kind.startswith("three_state_disable"):
                continue
            where = f"{path}: {cell} {arguments[0]} {kind}"
            if kind not in DISABLE_TYPES:
                raise ScanError(f"{where}: unknown timing type")
            tables = {table: body_ for table, _, body_ in timing if table in ("cell_rise", "cell_fall")}
            for table in DISABLE_TYPES[kind]:
                if table not in tables or not isinstance(tables[table], list):
                    raise ScanError(f"{where}: no {table} table")
                edge = "rise" if table == "cell_rise" else "fall"
                if edge in found:
                    raise ScanError(f"{where}: a second disable {table}")
                try:
                    slews, _, rows = liberty.table_of(tables[table], f"{where} {table}")
                except liberty.StudyError as error:
                    raise ScanError(str(error))
                if any(not row[0] > 0 for row in rows):
                    raise ScanError(f"{where} {table}: a delay is not above zero")
                spread = max(abs(value / row[0] - 1) * 100 for row in rows for value in row)
                found[edge] = (slews, [row[0] for row in rows], spread)
    for edge in EDGES:
        if edge not in found:
            raise ScanError(f"{path}: {cell} has no disable {EDGES[edge]['table']} table")
    return found


# ERRORS
def error_pct(ours, kit):
    return (ours - kit) / kit * 100


def summary(errors):
    """Median of the absolute errors, and the error of greatest magnitude with its sign."""
    if not errors:
        raise ScanError("no errors to summarise")
    worst = errors[0]
    for value in errors[1:]:
        if abs(value) > abs(worst):
            worst = value
    return statistics.median(abs(value) for value in errors), worst


def least_median(rows):
    """The key of the least median among {key: (median, worst)}; the first one wins a tie."""
    if not rows:
        raise ScanError("no rows to pick from")
    best = None
    for key, (median, _) in rows.items():
        if best is None or median < rows[best][0]:
            best = key
    return best


# DECKS
def deck(library, edge, hold, slews, kit, netlist, models):
    cell = cell_name(library)
    with open(netlist) as file:
        ports = re.search(r"^\.subckt\s+" + re.escape(cell) + r"\s+([^\n]+)", file.read(), re.M | re.I)
    if not ports:
        raise ScanError(f"{netlist}: no subcircuit {cell}")
    ports = ports.group(1).split()
    if sorted(ports) != sorted(["A", "TE", "VGND", "VNB", "VPB", "VPWR", "Z"]):
        raise ScanError(f"{netlist}: {cell} has ports {' '.join(ports)}")

    scale = kit["time_unit"] * kit["ramp_per_slew"]
    ramps = " ".join(f"{slew * scale:.9g}" for slew in slews)
    threshold = kit["input_threshold"] * VDD
    hold_level = hold_voltage(hold, edge)
    lines = [f"* disable scan {cell} {CORNER}, Z {edge}, held at {hold_level:g} V",
             f'.lib "{models}" {PROCESS}',
             f'.include "{netlist}"',
             f".temp {TEMPERATURE}",
             ".option reltol=1e-4 nomod",
             "",
             "* SUPPLIES",
             "vvgnd VGND 0 0", "vvnb VNB 0 0", f"vvpb VPB 0 {VDD:g}", f"vvpwr VPWR 0 {VDD:g}",
             "",
             "* INPUTS",
             f"va A 0 {EDGES[edge]['a']:g}",
             f"vte TE 0 pwl(0 {VDD:g} 1e-9 {VDD:g})",
             "",
             "* HOLD",
             f"vz Z 0 {hold_level:g}",
             "",
             f"xdut {' '.join(ports)} {cell}",
             "",
             ".control",
             "set noaskquit",
             "set numdgt = 10",
             f"set ramps = ( {ramps} )",
             f"foreach i {' '.join(str(i + 1) for i in range(len(slews)))}",
             "  destroy all",
             "  let ramp = $ramps[$i]",
             f"  let t1 = {START:g} + ramp",
             f"  alter @vte[pwl] = [ 0 {VDD:g} {START:g} {VDD:g} $&t1 0 ]",
             f"  let tstop = t1 + {SETTLE:g}",
             f"  let tmax = ramp / {STEPS_PER_RAMP}",
             f"  if tmax > {LARGEST_STEP:g}",
             f"    let tmax = {LARGEST_STEP:g}",
             "  end",
             '  set tmax = "$&tmax"',
             '  set tstop = "$&tstop"',
             "  tran $tmax $tstop 0 $tmax",
             f"  meas tran tin_$i when v(te)={threshold:g} fall=1",
             f"  meas tran i0_$i find i(vz) at={START:g}",
             "  let iend_$i = i(vz)[length(i(vz)) - 1]",
             "  print iend_$i"]
    names = ["tin", "i0", "iend"]
    for k, fraction in enumerate(FRACTIONS):
        lines += [f"  let target = {fraction:g} * i0_$i",
                  f"  meas tran off{k}_$i when i(vz)=$&target cross=last"]
        names.append(f"off{k}")
    lines += ["end",
              ".endc",
              ".end",
              ""]
    expected = [f"{name}_{i + 1}" for i in range(len(slews)) for name in names]
    return "\n".join(lines), expected


def run_deck(path, expected):
    folder, name = os.path.split(path)
    log = os.path.splitext(path)[0] + ".log"
    begin = time.monotonic()
    try:
        with open(log, "w") as file:
            status = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=file, stderr=subprocess.STDOUT).returncode
    except OSError as error:
        raise ScanError(f"{path}: ngspice did not start ({error})")
    wall = time.monotonic() - begin
    if status != 0:
        raise ScanError(f"{path}: ngspice exited with {status} (log {log})")
    with open(log) as file:
        text = file.read()
    values = {}
    for match in re.finditer(r"^\s*(\w+)\s*=\s*(\S+)", text, re.M):
        values[match.group(1).lower()] = match.group(2)
    out = {}
    for key in expected:
        if key not in values:
            raise ScanError(f"{path}: no value for {key} (log {log})")
        try:
            out[key] = float(values[key])
        except ValueError:
            raise ScanError(f"{path}: {key} = {values[key]!r} is not a number (log {log})")
        if not math.isfinite(out[key]):
            raise ScanError(f"{path}: {key} is not finite (log {log})")
    return out, wall


def delays(path, edge, values, count, time_unit):
    """{fraction: [delay per slew]} in the kit's time unit, after checking that the driver held Z at
    its driven level at the start and was off at the end."""
    out = {fraction: [] for fraction in FRACTIONS}
    for i in range(1, count + 1):
        start, end = values[f"i0_{i}"], values[f"iend_{i}"]
        # ngspice's current of a source flows into its positive node, so a driver pulling Z low
        # draws it out of the holding source
        if (start < 0) != (edge == "rise") or start == 0:
            raise ScanError(f"{path}: slew {i}: the current into the holding source starts at {start:g} A, "
                            f"so Z was not driven {'low' if edge == 'rise' else 'high'}")
        if not abs(end) < min(FRACTIONS) * abs(start):
            raise ScanError(f"{path}: slew {i}: the current ends at {end:g} A of {start:g} A, "
                            "above the smallest fraction")
        for k, fraction in enumerate(FRACTIONS):
            out[fraction].append((values[f"off{k}_{i}"] - values[f"tin_{i}"]) / time_unit)
    return out


# REPORT
def fixed(value, digits=1):
    return f"{value:.{digits}f}"


def signed(value, digits=1):
    return f"{value:+.{digits}f}"


def write_report(path, context):
    kits, scan, rows, best, lines = context["kits"], context["scan"], context["rows"], context["best"], []
    hold, fraction = CHOSEN
    chosen = rows[CHOSEN]
    lines += [
        "Generated by doc/reports/disable_scan.py; do not edit.",
        "",
        "# Disable delay of einvp_2: holding voltage and current fraction",
        "",
        "The three-state disable delay of einvp_2 is measured with Z held by an ideal voltage source. A is fixed, "
        "so the driver pushes current into or out of that source until TE turns it off. TE falls as a straight "
        "ramp of slew × slew_derate_from_library / 0.6 (the kit's 20 to 80 % slew thresholds), and the delay "
        "runs from TE's 50 % crossing to the last time the current into the holding source crosses a fraction "
        "f of its value before the edge. Liberty's disable rise (cell_rise) is Z leaving a low level (A = 1), "
        "its fall (cell_fall) is Z leaving a high level (A = 0).",
        "",
        f"The product holds Z at the rail opposite the driven level (Vdd for A = 1, 0 V for A = 0) and uses "
        f"f = {fraction:g}. This scan sets that choice against the kit's own disable tables of einvp_2 in hd and "
        "hdll, over two holding voltages and fifteen fractions.",
        "",
        "## Run",
        "",
        f"- Command: `{context['command']}`, at commit {context['commit']}.",
        f"- Simulator: {context['ngspice']}, one process a deck with the kit's spinit and `set num_threads=1` as its .spiceinit (`fawave spiceinit`), at most {PROCESSES} "
        f"at once, {context['wall']:.0f} s of wall time ({context['deck_time']:.0f} s of ngspice time).",
        f"- Corner {CORNER}: models `.lib \"$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice\" {PROCESS}`, "
        f"{VDD:g} V, {TEMPERATURE} C, `.option reltol=1e-4 nomod`.",
        f"- Netlists: `{NETLIST.format(library='LIB', base=BASE)}` for LIB in hd and hdll (the extracted views).",
        f"- Kit tables: einvp_2 in the kit's {CORNER} Liberty of each library (sky130A's libs.ref for hd, the nldm "
        "folder of sky130_fd_sc_hdll for hdll), with slew_derate_from_library and the thresholds from the same "
        "file's header.",
        f"- Decks: {len(scan)} (2 libraries, 2 edges, 2 holding voltages), each one transient per slew of the "
        f"kit's disable table, {sum(len(kits[library][edge][0]) for library, edge, _ in scan)} transients in all. "
        f"TE falls from {START * 1e12:g} ps, the run ends {SETTLE * 1e9:g} ns after the ramp, and the step is "
        f"the smaller of {LARGEST_STEP * 1e12:g} ps and a {STEPS_PER_RAMP}th of the ramp. The current before the edge is "
        f"read at {START * 1e12:g} ps, and every fraction is measured on the same transient "
        "(`meas ... when i(vz)=TARGET cross=last`).",
        "- A run fails unless Z was driven at the start (the sign of the current) and the current at the end "
        f"is below {min(FRACTIONS):g} of its starting value.",
        "",
        "The kit's values are the first column (smallest load) of each disable table. The output is held, so "
        "our delay does not depend on the load. The kit's columns differ from their first by at most:",
        "",
        "| library | slew_derate_from_library | cell_rise columns | cell_fall columns |",
        "|---|---|---|---|",
    ]
    for library in LIBRARIES:
        lines.append(f"| {library} | {context['headers'][library]['derate']:g} | "
                     f"{kits[library]['rise'][2]:.1f} % | {kits[library]['fall'][2]:.1f} % |")

    lines += [
        "",
        "## Scan",
        "",
        "Signed error is (ours - kit) / kit over 28 entries (2 libraries, 2 edges, 7 slews) a row. "
        "The median is of the absolute errors, the worst is the error of greatest magnitude with its sign.",
        "",
        "| holding voltage | f | median (%) | worst (%) | note |",
        "|---|---|---|---|---|",
    ]
    for key, (median, worst) in rows.items():
        marks = []
        if key == best:
            marks.append("least median")
        if key == CHOSEN:
            marks.append("product")
        lines.append(f"| {HOLD_NAMES[key[0]]} | {key[1]:g} | {fixed(median)} | {signed(worst)} | {', '.join(marks)} |")
    best_median, best_worst = rows[best]
    if best == CHOSEN:
        verdict = (f"The least median, {fixed(best_median)} % with a worst of {signed(best_worst)} %, is the "
                   f"product's choice ({HOLD_NAMES[hold]}, f = {fraction:g}).")
    else:
        verdict = (f"The least median is {fixed(best_median)} % ({HOLD_NAMES[best[0]]}, f = {best[1]:g}, worst "
                   f"{signed(best_worst)} %). The product's row ({HOLD_NAMES[hold]}, f = {fraction:g}) has a median "
                   f"of {fixed(chosen[0])} % and a worst of {signed(chosen[1])} %.")
    for other in HOLDS:
        if other != best[0]:
            key = least_median({key: value for key, value in rows.items() if key[0] == other})
            verdict += (f" At {HOLD_NAMES[other]} the least median is {fixed(rows[key][0])} % (f = {key[1]:g}, "
                        f"worst {signed(rows[key][1])} %).")
    lines += [
        "",
        verdict,
        "",
        "## Entries at the product's choice",
        "",
        f"{HOLD_NAMES[hold].capitalize()}, f = {fraction:g}. Delays in ps.",
        "",
        "| library | edge | slew (ns) | kit | ours | error (%) |",
        "|---|---|---|---|---|---|",
    ]
    for library in LIBRARIES:
        for edge in EDGES:
            slews, kit_delays, _ = kits[library][edge]
            ours = scan[(library, edge, hold)][fraction]
            unit = context["headers"][library]["time_unit"]
            for slew, kit_delay, our_delay in zip(slews, kit_delays, ours):
                lines.append(f"| {library} | {edge} | {slew:g} | {fixed(kit_delay * unit * 1e12, 2)} | "
                             f"{fixed(our_delay * unit * 1e12, 2)} | {signed(error_pct(our_delay, kit_delay))} |")

    if context["written"]:
        written = context["written"]
        lines += [
            "",
            "## Written libraries",
            "",
            f"The disable tables of the per-cell libraries in `{context['lib']}` (first column, at the kit's slews) "
            "against the kit, and against this scan at the product's choice. Delays in ps.",
            "",
            "| library | edge | slew (ns) | kit | written | against the kit (%) | scan | written against the scan (%) |",
            "|---|---|---|---|---|---|---|---|",
        ]
        for library in LIBRARIES:
            unit = context["headers"][library]["time_unit"]
            for edge in EDGES:
                slews, kit_delays, _ = kits[library][edge]
                ours = scan[(library, edge, hold)][fraction]
                for slew, kit_delay, written_delay, our_delay in zip(slews, kit_delays, written["values"][library][edge], ours):
                    lines.append(f"| {library} | {edge} | {slew:g} | {fixed(kit_delay * unit * 1e12, 2)} | "
                                 f"{fixed(written_delay * unit * 1e12, 2)} | {signed(error_pct(written_delay, kit_delay))} | "
                                 f"{fixed(our_delay * unit * 1e12, 2)} | {signed(error_pct(written_delay, our_delay), 2)} |")
        median, worst = written["against_kit"]
        scan_median, scan_worst = written["against_scan"]
        lines += [
            "",
            f"Against the kit the written tables have a median of {fixed(median)} % and a worst of {signed(worst)} % "
            f"over the 28 entries; against the scan, {fixed(scan_median, 2)} % and {signed(scan_worst, 2)} %.",
        ]

    with open(path, "w") as file:
        file.write("\n".join(lines) + "\n")


def written_tables(folder, kits):
    """{library: {edge: [delay at each kit slew]}} from the per-cell libraries `fawave char --out` wrote."""
    out = {}
    for library in LIBRARIES:
        path = os.path.join(folder, WRITTEN.format(library=library, corner=CORNER, base=BASE))
        if not os.path.exists(path):
            raise ScanError(f"{path}: no such file")
        if header(path)["time_unit"] != kits[library]["time_unit"]:
            raise ScanError(f"{path}: time_unit differs from the kit's")
        tables = disable_tables(path, cell_name(library))
        out[library] = {}
        for edge in EDGES:
            slews, values, _ = tables[edge]
            out[library][edge] = rows_at(slews, values, kits[library][edge][0], f"{path}: disable {edge}")
    return out


def rows_at(slews, values, wanted, where):
    """The values at the wanted slews, each of which must be in slews to 1e-4 (the kit writes its
    disable index to fewer digits than its pin index)."""
    out = []
    for slew in wanted:
        at = [k for k, own in enumerate(slews) if math.isclose(own, slew, rel_tol=1e-4)]
        if len(at) != 1:
            raise ScanError(f"{where}: no single row at the kit's slew {slew:g}")
        out.append(values[at[0]])
    return out


# MAIN
def main():
    parser = argparse.ArgumentParser(description="Scans the disable delay definition of einvp_2 against the kit.")
    parser.add_argument("commit", help="the commit the scan runs at")
    parser.add_argument("--lib", help="folder of per-cell libraries written by fawave char --out")
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "disable-scan"), help="folder of the decks and logs")
    parser.add_argument("--output", default=os.path.join(ROOT, "doc", "reports", "disable-scan.md"))
    arguments = parser.parse_args()
    command = " ".join(shlex.quote(part) for part in ["python3", "doc/reports/disable_scan.py"] + sys.argv[1:])

    lib = os.path.abspath(arguments.lib) if arguments.lib else None
    work, output = os.path.abspath(arguments.work), os.path.abspath(arguments.output)
    os.chdir(ROOT)
    found = subprocess.run(["git", "rev-parse", "--short=7", "--verify", "--quiet", arguments.commit + "^{commit}"],
                           capture_output=True, text=True)
    if found.returncode != 0:
        raise ScanError(f"{arguments.commit} is not a commit of this history")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ScanError("PDK_ROOT is not set")
    models = MODELS.format(pdk=pdk)
    if not os.path.exists(models):
        raise ScanError(f"{models}: no such file")
    version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    version = re.search(r"ngspice-\S+", version)
    if not version:
        raise ScanError("ngspice -v names no version")

    # KIT
    headers, kits = {}, {}
    for library in LIBRARIES:
        path = KIT_LIBERTY[library].format(pdk=pdk, corner=CORNER)
        headers[library] = header(path)
        kits[library] = disable_tables(path, cell_name(library))
        kits[library]["time_unit"] = headers[library]["time_unit"]
        if headers[library]["thresholds"] != (20, 80) or headers[library]["input_threshold"] != 0.5:
            raise ScanError(f"{path}: thresholds are not 20-80 % with a 50 % input threshold")

    # DECKS
    os.makedirs(work, exist_ok=True)
    # the kit's spinit and one thread, written by the routine that every run folder of fawave takes
    if subprocess.run(["build/fawave", "spiceinit", work]).returncode != 0:
        raise ScanError(f"{work}: build/fawave spiceinit failed")
    jobs = []
    for library in LIBRARIES:
        netlist = os.path.abspath(NETLIST.format(library=library, base=BASE))
        if not os.path.exists(netlist):
            raise ScanError(f"{netlist}: no extracted netlist")
        for edge in EDGES:
            for hold in HOLDS:
                slews = kits[library][edge][0]
                text, expected = deck(library, edge, hold, slews, headers[library], netlist, models)
                path = os.path.join(work, f"{library}_{edge}_{hold}.sp")
                with open(path, "w") as file:
                    file.write(text)
                jobs.append(((library, edge, hold), path, expected, len(slews)))

    # RUNS
    begin = time.monotonic()
    scan, deck_time = {}, 0.0
    with concurrent.futures.ThreadPoolExecutor(PROCESSES) as pool:
        futures = {pool.submit(run_deck, path, expected): (key, path, count) for key, path, expected, count in jobs}
        for future in concurrent.futures.as_completed(futures):
            key, path, count = futures[future]
            values, wall = future.result()
            deck_time += wall
            scan[key] = delays(path, key[1], values, count, headers[key[0]]["time_unit"])
            print(f"{os.path.basename(path)}: {wall:.1f} s", file=sys.stderr)
    wall = time.monotonic() - begin

    # ERRORS
    rows = {}
    for hold in HOLDS:
        for fraction in FRACTIONS:
            errors = [error_pct(ours, kit)
                      for library in LIBRARIES for edge in EDGES
                      for ours, kit in zip(scan[(library, edge, hold)][fraction], kits[library][edge][1])]
            rows[(hold, fraction)] = summary(errors)
    best = least_median(rows)

    written = None
    if lib:
        values = written_tables(lib, kits)
        against_kit, against_scan = [], []
        for library in LIBRARIES:
            for edge in EDGES:
                ours = scan[(library, edge, CHOSEN[0])][CHOSEN[1]]
                for written_delay, kit_delay, our_delay in zip(values[library][edge], kits[library][edge][1], ours):
                    against_kit.append(error_pct(written_delay, kit_delay))
                    against_scan.append(error_pct(written_delay, our_delay))
        written = {"values": values, "against_kit": summary(against_kit), "against_scan": summary(against_scan)}

    write_report(output, {"kits": kits, "headers": headers, "scan": scan, "rows": rows, "best": best,
                                    "command": command, "commit": found.stdout.strip(), "ngspice": version.group(0),
                                    "wall": wall, "deck_time": deck_time, "written": written, "lib": arguments.lib})
    median, worst = rows[CHOSEN]
    print(f"least median {HOLD_NAMES[best[0]]} f={best[1]:g}: {rows[best][0]:.1f} % (worst {rows[best][1]:+.1f} %); "
          f"product {median:.1f} % (worst {worst:+.1f} %)", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except ScanError as error:
        sys.exit(f"disable_scan.py: {error}")
