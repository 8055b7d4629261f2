#!/usr/bin/env python3
"""Writes doc/reports/kit-consistency.md from the runs of tools/kit_study.sh.

usage: doc/reports/kit_consistency.py COMMIT RUN [OUTPUT]
Reads build/signoff/kit-{hd,hdll}/report.json and models/reference.CORNER.csv (the kit grid),
our merged libraries in build/kit/lib and the kit's own Liberty (between its points),
doc/reports/kit-variants.csv (the single changes tried on one cell) and the hand check in
doc/reports/kit-consistency.hand.md, whose figure the generator must reproduce. COMMIT is the
commit whose build ran, RUN says in a few words which run it was. A missing file, section or
column, an unparsed line or a hand check that disagrees fails.
"""
import csv
import functools
import glob
import gzip
import json
import math
import os
import re
import statistics
import subprocess
import sys
import tomllib

KINDS = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
CELLS = ["xnor2_1", "nand2_8", "inv_1", "buf_1"]
TYPICAL = ["tt_025C_1v80", "tt_100C_1v80"]
POINTS = {
    "hd": ["ss_n40C_1v28", "ss_n40C_1v35", "ss_n40C_1v40", "ss_n40C_1v44", "ss_n40C_1v60", "ss_n40C_1v76",
           "ss_100C_1v40", "ss_100C_1v60", "ff_n40C_1v56", "ff_n40C_1v65", "ff_n40C_1v76", "ff_n40C_1v95",
           "ff_100C_1v65", "ff_100C_1v95"],
    "hdll": ["ss_n40C_1v44", "ff_100C_1v95"],
}
MEDIAN_LIMIT = 10.0  # the specification's kit median, extracted netlists
ONE_SIGNED = 5.0     # a cell whose kinds share one sign and whose median lies past this is offset
BIN = 5.0


class StudyError(Exception):
    pass


# LIBERTY
# A small reader of one cell's group: nested groups, simple and complex attributes, quoted strings
# and backslash continuations. Only the cell's own text is parsed, because a kit file holds hundreds.
TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


def tokens(text, where):
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip() == "":
                return
            raise StudyError(f"{where}: unreadable text at offset {position}: {text[position:position + 40]!r}")
        position = match.end()
        comment, string, punct, continuation, word = match.groups()
        if comment or continuation:
            continue
        if string is not None:
            yield ("string", string[1:-1])
        elif punct is not None:
            yield (punct, punct)
        elif word is not None:
            yield ("word", word)


def parse_group(stream, where):
    """Reads the body after '{' up to its '}' as a list of (name, arguments, body or value)."""
    items = []
    while True:
        token = next(stream, None)
        if token is None:
            raise StudyError(f"{where}: group not closed")
        if token[0] == "}":
            return items
        if token[0] not in ("word", "string"):
            raise StudyError(f"{where}: unexpected {token[1]!r}")
        name = token[1]
        token = next(stream, None)
        if token is None:
            raise StudyError(f"{where}: {name} cut short")
        if token[0] == ":":
            value = []
            for token in stream:
                if token[0] == ";":
                    break
                value.append(token[1])
            else:
                raise StudyError(f"{where}: {name} has no ';'")
            items.append((name, None, " ".join(value)))
        elif token[0] == "(":
            arguments = []
            for token in stream:
                if token[0] == ")":
                    break
                if token[0] != ",":
                    arguments.append(token[1])
            else:
                raise StudyError(f"{where}: {name} has no ')'")
            token = next(stream, None)
            if token is not None and token[0] == "{":
                items.append((name, arguments, parse_group(stream, where)))
            elif token is not None and token[0] == ";":
                items.append((name, arguments, None))
            elif token is not None and token[0] == "}":
                items.append((name, arguments, None))
                return items
            else:
                raise StudyError(f"{where}: {name} (...) is followed by {token[1] if token else 'nothing'!r}")
        else:
            raise StudyError(f"{where}: {name} is followed by {token[1]!r}")


@functools.lru_cache(maxsize=4)
def read_text(path):
    if not os.path.exists(path):
        raise StudyError(f"{path}: no such file")
    if path.endswith(".gz"):
        with gzip.open(path, "rt") as file:
            return file.read()
    with open(path) as file:
        return file.read()


def cell_group(text, cell, path):
    match = re.search(r'cell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)\s*\{', text)
    if not match:
        raise StudyError(f"{path}: no cell {cell}")
    depth, position = 1, match.end()
    while depth:
        next_open = text.find("{", position)
        next_close = text.find("}", position)
        if next_close < 0:
            raise StudyError(f"{path}: cell {cell} is not closed")
        if 0 <= next_open < next_close:
            depth, position = depth + 1, next_open + 1
        else:
            depth, position = depth - 1, next_close + 1
    return parse_group(tokens(text[match.end():position], f"{path}: {cell}"), f"{path}: {cell}")


def numbers(text, where):
    try:
        return [float(value) for value in text.replace("\\", " ").split(",") if value.strip()]
    except ValueError:
        raise StudyError(f"{where}: not a list of numbers: {text[:60]!r}")


def table_of(body, where):
    index_1 = index_2 = None
    rows = []
    for name, arguments, value in body:
        if name == "index_1":
            index_1 = numbers(",".join(arguments), where)
        elif name == "index_2":
            index_2 = numbers(",".join(arguments), where)
        elif name == "values":
            rows = [numbers(argument, where) for argument in arguments]
    if index_1 is None or index_2 is None or len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise StudyError(f"{where}: table is not index_1 x index_2")
    return index_1, index_2, rows


def timing_tables(path, cell):
    """{(output, related_pin, timing_sense, when, occurrence): {kind: table}} for the cell's timing groups."""
    groups = {}
    for name, arguments, body in cell_group(read_text(path), cell, path):
        if name != "pin" or not isinstance(body, list):
            continue
        output = arguments[0]
        for timing_name, _, timing in body:
            if timing_name != "timing" or not isinstance(timing, list):
                continue
            attributes = {key: value for key, arguments_, value in timing if arguments_ is None}
            key = (output, attributes.get("related_pin", ""), attributes.get("timing_sense", ""),
                   attributes.get("when", ""))
            occurrence = sum(1 for existing in groups if existing[:4] == key)
            where = f"{path}: {cell} {output} from {key[1]}"
            tables = {}
            for kind, _, table in timing:
                if kind in KINDS:
                    tables[kind] = table_of(table, f"{where} {kind}")
            if tables:
                groups[key + (occurrence,)] = tables
    if not groups:
        raise StudyError(f"{path}: {cell} has no timing tables")
    return groups


# SIGNOFF'S REFERENCE ENTRIES
# models/reference.CORNER.csv holds one row for every entry of our tables, in our groups' order and on
# our refined grid, with the kit's value interpolated there. A row whose slew and load are both
# index values of the kit's own table is on the kit grid; every other row lies between its points.
def read_reference(path):
    if not os.path.exists(path):
        raise StudyError(f"{path}: no such file")
    rows = []
    with open(path, newline="") as file:
        reader = csv.DictReader(file)
        for column in ("cell", "arc", "table", "index", "own_ps", "kit_ps"):
            if column not in (reader.fieldnames or []):
                raise StudyError(f"{path}: no column {column}")
        for number, row in enumerate(reader, start=2):
            try:
                i, j = (int(part) for part in row["index"].split())
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
            except (TypeError, ValueError):
                raise StudyError(f"{path}:{number}: unreadable row {row}")
            if row["table"] not in KINDS:
                raise StudyError(f"{path}:{number}: unknown table {row['table']!r}")
            rows.append({"cell": row["cell"], "arc": row["arc"], "table": row["table"], "index": (i, j),
                         "own": own, "kit": kit, "line": number})
    if not rows:
        raise StudyError(f"{path}: no rows")
    return rows


def bare_when(text):
    text = text.replace(" ", "")
    while text.startswith("(") and text.endswith(")"):
        text = text[1:-1]
    return text


def arc_key(arc, where):
    match = re.fullmatch(r"(\w+)-(\w+)(?:@(.*))?", arc)
    if not match:
        raise StudyError(f"{where}: unreadable arc {arc!r}")
    pin, output, when = match.groups()
    return output, pin, bare_when(when or "")


def on_index(value, index):
    return any(math.isclose(value, other, rel_tol=1e-6) for other in index)


def split_entries(rows, ours, kits, path):
    """Signed % on the kit grid and between its points, {(cell, kind): [...]} each, and the count of
    rows whose kit value is not above zero. ours and kits map each cell to timing_tables()."""
    grid, between, non_positive = {}, {}, 0
    streams = {}
    for row in rows:
        streams.setdefault((row["cell"], row["arc"], row["table"]), []).append(row)
    for (cell, arc, kind), stream in streams.items():
        if cell not in ours or cell not in kits:
            raise StudyError(f"{path}: {cell} is not a cell of the study")
        where = f"{path}:{stream[0]['line']}"
        output, pin, when = arc_key(arc, where)
        groups = [key for key in ours[cell]
                  if (key[0], key[1], bare_when(key[3])) == (output, pin, when) and kind in ours[cell][key]]
        expected = []
        for key in groups:
            if key not in kits[cell] or kind not in kits[cell][key]:
                raise StudyError(f"{where}: the kit has no {kind} for our group {key}")
            index_1, index_2, values = ours[cell][key][kind]
            expected += [(key, i, j) for i in range(len(index_1)) for j in range(len(index_2))]
        if len(expected) != len(stream):
            raise StudyError(f"{where}: {len(stream)} rows of {cell} {arc} {kind}, our tables hold {len(expected)}")
        for row, (key, i, j) in zip(stream, expected):
            if row["index"] != (i, j):
                raise StudyError(f"{path}:{row['line']}: index {row['index']} where our table has ({i}, {j})")
            index_1, index_2, values = ours[cell][key][kind]
            if not math.isclose(row["own"], 1000 * values[i][j], rel_tol=1e-4, abs_tol=1e-3):
                raise StudyError(f"{path}:{row['line']}: {row['own']} ps where our table has {1000 * values[i][j]} ps")
            kit_1, kit_2, kit_values = kits[cell][key][kind]
            on_grid = on_index(index_1[i], kit_1) and on_index(index_2[j], kit_2)
            if on_grid:
                kit = 1000 * kit_values[kit_1.index(min(kit_1, key=lambda v: abs(v - index_1[i])))][
                    kit_2.index(min(kit_2, key=lambda v: abs(v - index_2[j])))]
                if not math.isclose(row["kit"], kit, rel_tol=1e-4, abs_tol=1e-3):
                    raise StudyError(f"{path}:{row['line']}: kit {row['kit']} ps where the kit's table has {kit} ps")
            if row["kit"] <= 0:
                non_positive += 1
                continue
            error = 100.0 * (row["own"] - row["kit"]) / row["kit"]
            (grid if on_grid else between).setdefault((cell, kind), []).append(error)
    return grid, between, non_positive


def read_report(path):
    if not os.path.exists(path):
        raise StudyError(f"{path}: no such file")
    with open(path) as file:
        report = json.load(file)
    checks = report.get("checks", {})
    for check in ("arcs", "reference"):
        if check not in checks:
            raise StudyError(f"{path}: no {check} check (run signoff with --only arcs,reference)")
    return report


def arcs_verdicts(report, corner, path):
    items = [item for item in report["checks"]["arcs"].get("items", []) if f"/{corner}/" in item["name"]]
    if not items:
        raise StudyError(f"{path}: no arcs items at {corner}")
    passed = sum(1 for item in items if item["status"] == "pass")
    return passed, len(items), [item for item in items if item["status"] != "pass"]


def reference_median(report, corner, path):
    for item in report["checks"]["reference"].get("items", []):
        if item["name"].startswith(corner + "/"):
            match = re.match(r"([\d.]+) %", item["text"])
            if not match:
                raise StudyError(f"{path}: unreadable reference item {item['text']!r}")
            return float(match.group(1)), item["status"]
    raise StudyError(f"{path}: no reference item at {corner}")


def failed_items(failed):
    """Failed arcs items per cell: how many, of which edges and measures, and the largest difference."""
    if not failed:
        return "none"
    cells = {}
    for item in failed:
        parts = item["name"].split("/")
        cell = parts[0].split("__")[-1]
        entry = cells.setdefault(cell, {"count": 0, "what": set(), "worst": None})
        entry["count"] += 1
        entry["what"].add(" ".join(part for part in (parts[2], parts[-1] if parts[-1] != "between" else parts[-2])))
        for value in re.findall(r"\(([-+]?[\d.]+)%", item.get("text", "")):
            if entry["worst"] is None or abs(float(value)) > abs(entry["worst"]):
                entry["worst"] = float(value)
    return "; ".join(f"{cell} {entry['count']} ({', '.join(sorted(entry['what']))}"
                     + (f", largest {entry['worst']:+.1f} %" if entry["worst"] is not None else "") + ")"
                     for cell, entry in cells.items())


# FIGURES
def every(point, cell, kind):
    return point["grid"].get((cell, kind), []) + point["between"].get((cell, kind), [])


def offset(medians, overall):
    """A cell whose table kinds all lie on one side of the kit and whose median lies past 5 %."""
    one_sign = all(value > 0 for value in medians) or all(value < 0 for value in medians)
    return one_sign and abs(overall) > ONE_SIGNED


def meets(reference_median):
    return reference_median <= MEDIAN_LIMIT


def median(values):
    return statistics.median(values) if values else math.nan


def figure(value):
    return "n/a" if math.isnan(value) else f"{value:+.1f}"


def magnitude(value):
    return "n/a" if math.isnan(value) else f"{value:.1f}"


def histogram(values):
    lines = []
    low, high = -50.0, 50.0
    edges = int((high - low) / BIN)
    counts = [0] * (edges + 2)
    for value in values:
        if value < low:
            counts[0] += 1
        elif value >= high:
            counts[-1] += 1
        else:
            counts[1 + int((value - low) // BIN)] += 1
    largest = max(counts) or 1
    for position, count in enumerate(counts):
        if position == 0:
            label = f"below {low:+6.0f} %"
        elif position == len(counts) - 1:
            label = f"above {high:+6.0f} %"
        else:
            start = low + (position - 1) * BIN
            label = f"{start:+4.0f} to {start + BIN:+4.0f} %"
        if count or (0 < position < len(counts) - 1 and -30 <= low + (position - 1) * BIN < 30):
            lines.append(f"{label:>17}  {count:6d}  " + "#" * round(40 * count / largest))
    return lines


def configurations(library):
    """(name, cells, corners) of every study configuration of the library, from signoff/kit/*.toml."""
    found = []
    for path in sorted(glob.glob("signoff/kit/*.toml")):
        with open(path, "rb") as file:
            try:
                configuration = tomllib.load(file)
            except tomllib.TOMLDecodeError as error:
                raise StudyError(f"{path}: {error}")
        if configuration.get("kit") != f"sky130{library}":
            continue
        cells = [cell.split("__")[-1] for cell in configuration.get("library", {}).get("cells", [])]
        corners = [corner["name"] for corner in configuration.get("corner", [])]
        if not cells or not corners or "name" not in configuration:
            raise StudyError(f"{path}: no name, cells or corners")
        found.append((configuration["name"], cells, corners))
    if not found:
        raise StudyError(f"signoff/kit: no configuration of {library}")
    return found


def load_library(library):
    name = f"sky130_fd_sc_{library}"
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set")
    kit_folder = (f"{root}/sky130A/libs.ref/{name}/lib" if library == "hd" else f"{root}/{name}/nldm")
    points = {}
    for configuration, cells, corners in configurations(library):
        folder = f"build/signoff/{configuration}"
        report_path = f"{folder}/report.json"
        report = read_report(report_path)
        for corner in corners:
            if corner in points:
                raise StudyError(f"{library} {corner} stands in two configurations")
            kit_path = f"{kit_folder}/{name}__{corner}.lib"
            if not os.path.exists(kit_path) and os.path.exists(kit_path + ".gz"):
                kit_path += ".gz"
            ours_path = f"build/kit/lib/{name}__{corner}.lib"
            fulls = [f"{name}__{cell}" for cell in cells]
            grid, between, non_positive = split_entries(
                read_reference(f"{folder}/models/reference.{corner}.csv"),
                {full: timing_tables(ours_path, full) for full in fulls},
                {full: timing_tables(kit_path, full) for full in fulls}, f"{folder}/models/reference.{corner}.csv")
            points[corner] = {"grid": grid, "non_positive": non_positive, "between": between, "cells": cells,
                              "arcs": arcs_verdicts(report, corner, report_path),
                              "median": reference_median(report, corner, report_path)}
    missing = [corner for corner in POINTS[library] if corner not in points]
    if missing:
        raise StudyError(f"{library}: no configuration holds {', '.join(missing)}")
    order = [corner for corner in TYPICAL if corner in points] + POINTS[library]
    stray = [corner for corner in points if corner not in order]
    if stray:
        raise StudyError(f"{library}: {', '.join(stray)} is not a point of the study")
    return {corner: points[corner] for corner in order}


def check_hand(path, references="build/signoff/kit-{library}/models/reference.{corner}.csv"):
    """The hand check names one entry and its error; the generator's figure must agree to 0.01 %."""
    text = read_text(path)
    match = re.search(r"<!-- entry: (\w+) (\w+) (\S+) (\w+) (\w+) (\d+) (\d+) ([-+\d.]+) -->", text)
    if not match:
        raise StudyError(f"{path}: no entry line")
    library, corner, cell, kind, pin, i, j, expected = match.groups()
    folder = references.format(library=library, corner=corner)
    if not os.path.exists(folder):
        raise StudyError(f"{folder}: no such file")
    with open(folder, newline="") as file:
        for row in csv.DictReader(file):
            if (row["cell"] == cell and row["table"] == kind and row["arc"].split("-")[0] == pin
                    and row["index"] == f"{i} {j}"):
                found = 100.0 * (float(row["own_ps"]) - float(row["kit_ps"])) / float(row["kit_ps"])
                if abs(found - float(expected)) > 0.01:
                    raise StudyError(f"{path}: hand check gives {expected} %, the generator {found:.3f} %")
                return text[match.end():].strip(), found
    raise StudyError(f"{folder}: no entry {cell} {kind} {pin} {i} {j} for the hand check")


def read_variants(path):
    if not os.path.exists(path):
        raise StudyError(f"{path}: no such file")
    with open(path, newline="") as file:
        rows = list(csv.DictReader(file))
    if not rows:
        raise StudyError(f"{path}: no rows")
    return rows


# REPORT
def main():
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    commit, run = sys.argv[1], sys.argv[2]
    output = sys.argv[3] if len(sys.argv) > 3 else "doc/reports/kit-consistency.md"
    try:
        subprocess.run(["git", "cat-file", "-e", commit + "^{commit}"], check=True, capture_output=True)
    except subprocess.CalledProcessError:
        sys.exit(f"kit_consistency.py: {commit} is not a commit of this history")
    try:
        libraries = {library: load_library(library) for library in ("hd", "hdll")}
        hand, hand_figure = check_hand("doc/reports/kit-consistency.hand.md")
        variants = read_variants("doc/reports/kit-variants.csv")
    except StudyError as error:
        sys.exit(f"kit_consistency.py: {error}")

    out = []
    out.append("# Where the kit's tables agree with its models: the CI sample at every shipped point")
    out.append("")
    out.append(f"Generated by doc/reports/kit_consistency.py from {run} at commit {commit}; do not edit. "
               "The run is `tools/kit_study.sh`: char of xnor2_1, nand2_8, inv_1 and buf_1 at every point each "
               "library ships (hd 14 off tt, hdll 2) and at the tt points, into build/kit/lib, then "
               "`signoff run signoff/kit/NAME.toml --only arcs,reference` on each configuration there, a partial "
               "run that is not a sign-off. hdll ships no tt_100C_1v80, so hdll has no second tt point to compare.")
    out.append("")
    out.append("Errors are (ours - kit) / kit in percent, from signoff's models/reference.CORNER.csv, which holds "
               "every entry of our tables on our refined grid with the kit's table interpolated there. An entry "
               "whose slew and load are both index values of the kit's own table is on the kit grid. Every other "
               "entry lies between the kit's points. Entries whose kit value is not above zero have no percentage "
               "and are counted apart. A median is of all entries of that kind over every arc of the cell, and "
               "signoff's reference median is the median absolute error over every entry of the point.")

    # SUMMARY BY POINT
    out.append("")
    out.append("## Median at each point")
    out.append("")
    out.append("| library | point | reference median (signoff) | reference | signed median, grid | signed median, "
               "between | arcs check | cells one-signed past 5 % | not compared |")
    out.append("|---|---|---|---|---|---|---|---|---|")
    decisions = []
    for library, points in libraries.items():
        for corner, point in points.items():
            value, status = point["median"]
            signed = median([error for errors in point["grid"].values() for error in errors])
            signed_between = median([error for errors in point["between"].values() for error in errors])
            passed, total, failed = point["arcs"]
            offset_cells = []
            for cell in point["cells"]:
                full = f"sky130_fd_sc_{library}__{cell}"
                medians = [median(every(point, full, kind)) for kind in KINDS]
                overall = median([error for kind in KINDS for error in every(point, full, kind)])
                if offset(medians, overall):
                    offset_cells.append(f"{cell} ({figure(overall)} %)")
            absent = [cell for cell in CELLS if cell not in point["cells"]]
            out.append(f"| {library} | {corner} | {value:.2f} % | {status} | {figure(signed)} % | {figure(signed_between)} % | "
                       f"{passed} of {total} | {', '.join(offset_cells) or 'none'} |"
                       + (f" {', '.join(absent)} left out by char |" if absent else " none |"))
            if corner not in TYPICAL:
                every_entry = [error for part in ("grid", "between") for errors in point[part].values() for error in errors]
                decisions.append((library, corner, value, median(every_entry), offset_cells, passed, total))

    # PER POINT, CELL AND KIND
    for library, points in libraries.items():
        out.append("")
        out.append(f"## {library}: median error per cell and table kind")
        out.append("")
        out.append("Each entry is signed / absolute median in percent, on the kit grid and then between its points.")
        out.append("")
        out.append("| point | cell | " + " | ".join(f"{kind} grid | {kind} between" for kind in KINDS) + " |")
        out.append("|---|---|" + "---|---|" * len(KINDS))
        for corner, point in points.items():
            for cell in point["cells"]:
                full = f"sky130_fd_sc_{library}__{cell}"
                cells = []
                for kind in KINDS:
                    grid = point["grid"].get((full, kind), [])
                    between = point["between"].get((full, kind), [])
                    if not grid:
                        raise SystemExit(f"kit_consistency.py: {library} {corner} {cell} {kind} has no entry on the kit grid")
                    cells.append(f"{figure(median(grid))} / {magnitude(median([abs(e) for e in grid]))}")
                    cells.append(f"{figure(median(between))} / {magnitude(median([abs(e) for e in between]))}")
                out.append(f"| {corner} | {cell} | " + " | ".join(cells) + " |")

    # ARCS CHECK
    out.append("")
    out.append("## signoff's arcs check")
    out.append("")
    out.append("The arcs check simulates our tables again with ngspice at one grid point, one point between and any "
               "sharp bend, against 5 % or 2 ps.")
    out.append("")
    out.append("| library | point | passed | failed items |")
    out.append("|---|---|---|---|")
    for library, points in libraries.items():
        for corner, point in points.items():
            passed, total, failed = point["arcs"]
            out.append(f"| {library} | {corner} | {passed} of {total} | {failed_items(failed)} |")

    # HISTOGRAMS
    out.append("")
    out.append("## Histograms")
    out.append("")
    out.append(f"Signed error of every entry of the point's cells, on the kit grid and between, in {BIN:.0f} % bins.")
    for library, points in libraries.items():
        for corner, point in points.items():
            values = [error for part in ("grid", "between") for errors in point[part].values() for error in errors]
            out.append("")
            out.append(f"{library} {corner}: {len(values)} entries, median |error| "
                       f"{median([abs(v) for v in values]):.2f} %, median signed {figure(median(values))} %"
                       + (f", {point['non_positive']} with a kit value at or below zero" if point["non_positive"] else ""))
            out.append("")
            out.append("```")
            out.extend(histogram(values))
            out.append("```")

    # HAND CHECK
    out.append("")
    out.append("## One entry by hand")
    out.append("")
    out.append(hand)
    out.append("")
    out.append(f"The generator gives {hand_figure:+.3f} % for the same entry.")

    # VARIANTS
    out.append("")
    out.append("## Single changes on one cell")
    out.append("")
    out.append("Each row changes one thing from our method (combined models, extracted netlist, straight ramp, "
               "the header's thresholds) and runs `fawave point` at every grid point of the kit's tables of one "
               "cell, taking the slowest side state of each group as the kit's hd tables do. binned loads the kit's "
               "older per-corner models (libs.tech/ngspice/sky130.lib.spice) through `--models`, plain the kit's "
               "netlist, ramp0100 and ramp1090 take the table's slew as the ramp's 0 to 100 % or 10 to 90 % time, "
               "out40 and out60 measure the delay at the output's 40 or 60 % crossing, and trans1090 takes the "
               "transition as 0.75 of the 10 to 90 % time (the last three from the baseline's waveform times, "
               "with no new run). Entries are signed / absolute median in percent over the kit grid; the change "
               "is that of the median |error| over all four kinds against the baseline. "
               "doc/reports/kit_variants.py ran them; doc/reports/kit-variants.csv holds every row and its command.")
    out.append("")
    out.append("| cell | corner | variant | " + " | ".join(KINDS) + " | all, abs | change |")
    out.append("|---|---|---|" + "---|" * (len(KINDS) + 2))
    table = {}
    for row in variants:
        table.setdefault((row["cell"], row["library"], row["corner"], row["variant"]), {})[row["kind"]] = row
    baselines = {key[:3]: kinds.get("all") for key, kinds in table.items() if key[3] == "baseline"}
    for (cell, library, corner, variant), kinds in table.items():
        if "all" not in kinds or any(kind not in kinds for kind in KINDS):
            sys.exit(f"kit_consistency.py: kit-variants.csv lacks a kind for {cell} {corner} {variant}")
        if kinds["all"]["status"].startswith("failed"):
            reason = kinds["all"]["status"].rsplit(": ", 1)[-1]
            out.append(f"| {library} {cell} | {corner} | {variant} | " + " | ".join("failed" for _ in KINDS)
                       + f" | failed | {reason} |")
            continue
        base = baselines.get((cell, library, corner))
        change = ("" if variant == "baseline" or base is None or not base["median_abs_pct"]
                  else f"{float(kinds['all']['median_abs_pct']) - float(base['median_abs_pct']):+.2f}")
        out.append(f"| {library} {cell} | {corner} | {variant} | "
                   + " | ".join(f"{float(kinds[kind]['median_signed_pct']):+.2f} / {float(kinds[kind]['median_abs_pct']):.2f}"
                                for kind in KINDS)
                   + f" | {float(kinds['all']['median_abs_pct']):.2f} | {change} |")

    # DECISION
    out.append("")
    out.append("## Decision for each shipped point off tt")
    out.append("")
    out.append(f"A point meets the specification where signoff's reference median is at most {MEDIAN_LIMIT:.0f} %. "
               "Where it does not, the measured offset is the median absolute and signed error over every entry of "
               "the point's cells, with the cells whose kinds share one sign and whose median lies past 5 %, which "
               "a corner marked unlike the kit would carry as its reason. Such a corner is then held by signoff's "
               "arcs check, whose verdict stands beside it. This report writes no locked file.")
    out.append("")
    out.append("| library | point | reference median | meets 10 % | offset an unlike-kit corner would carry | arcs check |")
    out.append("|---|---|---|---|---|---|")
    for library, corner, value, signed, offset_cells, passed, total in decisions:
        carry = "none" if meets(value) else (f"median {value:.1f} %, signed {figure(signed)} %"
                                      + (f"; offset cells {', '.join(offset_cells)}" if offset_cells else ""))
        out.append(f"| {library} | {corner} | {value:.2f} % | {'yes' if meets(value) else 'no'} | {carry} | "
                   f"{passed} of {total} |")

    with open(output, "w") as file:
        file.write("\n".join(out) + "\n")
    print(f"{output}: {sum(len(points) for points in libraries.values())} points")


if __name__ == "__main__":
    main()
