#!/usr/bin/env python3
import argparse
import bisect
import math
import os
import statistics
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit_consistency import StudyError, cell_group, read_text, table_of  # noqa: E402

LIBRARIES = ["hd", "hdll"]
CELL = "einvp_2"
OUTPUT = "Z"
KINDS = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
EDGE = {"cell_rise": "rise", "rise_transition": "rise", "cell_fall": "fall", "fall_transition": "fall"}
MODES = ["index", "outside"]  # equal index, equal outside load
EDGE_TOLERANCE = 1e-9  # of the index span
REPORT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "three-state-load.md")
GENERATOR = "doc/reports/three_state_load.py"


# PATHS
def our_path(directory, library, corner):
    return os.path.join(directory, f"sky130_fd_sc_{library}", corner, f"sky130_fd_sc_{library}__{CELL}.lib")


def kit_path(root, library, corner):
    if library == "hd":
        return os.path.join(root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib", f"sky130_fd_sc_hd__{corner}.lib")
    return os.path.join(root, "sky130_fd_sc_hdll", "nldm", f"sky130_fd_sc_hdll__{corner}.lib.gz")


def corners_of(directory):
    found = set()
    for library in LIBRARIES:
        folder = os.path.join(directory, f"sky130_fd_sc_{library}")
        if not os.path.isdir(folder):
            raise StudyError(f"{folder}: no such folder")
        found.update(name for name in os.listdir(folder) if os.path.isdir(os.path.join(folder, name)))
    if not found:
        raise StudyError(f"{directory}: no corner folders")
    return sorted(found)


# OUTPUT PIN
def output_pin(path, cell):
    for name, arguments, body in cell_group(read_text(path), cell, path):
        if name == "pin" and arguments == [OUTPUT] and isinstance(body, list):
            return body
    raise StudyError(f"{path}: {cell} has no pin {OUTPUT}")


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise StudyError(f"{where}: not a number: {text!r}")
    if not math.isfinite(value):
        raise StudyError(f"{where}: not a finite number: {text!r}")
    return value


def edge_capacitance(pin, where, own):
    """Our writer gives both edges and loads the deck with them. The kit gives Z only capacitance, which
    Liberty applies to either edge where rise_capacitance and fall_capacitance are absent."""
    attributes = {name: value for name, arguments, value in pin if arguments is None}
    result = {}
    for edge in ("rise", "fall"):
        name = f"{edge}_capacitance"
        if name not in attributes and own:
            raise StudyError(f"{where}: pin {OUTPUT} has no {name}")
        if name not in attributes and "capacitance" not in attributes:
            raise StudyError(f"{where}: pin {OUTPUT} has neither {name} nor capacitance")
        result[edge] = number(attributes.get(name, attributes.get("capacitance")), f"{where} pin {OUTPUT} {name}")
    return result


def load_groups(pin, where):
    """{(related_pin, timing_type, when): {kind: table}} for every timing group of the pin but the disable
    groups, whose tables do not vary with load."""
    groups = {}
    for name, arguments, body in pin:
        if name != "timing" or not isinstance(body, list):
            continue
        attributes = {key: value for key, arguments_, value in body if arguments_ is None}
        if "related_pin" not in attributes or "timing_type" not in attributes:
            raise StudyError(f"{where}: a timing group of {OUTPUT} has no related_pin or timing_type")
        key = (attributes["related_pin"], attributes["timing_type"], attributes.get("when", ""))
        if key[1].startswith("three_state_disable"):
            continue
        if key in groups:
            raise StudyError(f"{where}: two timing groups for {describe(key)}")
        tables = {}
        for kind, _, table in body:
            if kind in KINDS:
                label = f"{where} {describe(key)} {kind}"
                tables[kind] = checked(table_of(table, label), label)
        if not tables:
            raise StudyError(f"{where}: {describe(key)} has no delay or transition table")
        groups[key] = tables
    if not groups:
        raise StudyError(f"{where}: pin {OUTPUT} has no combinational or enable groups")
    return groups


def checked(table, where):
    index_1, index_2, rows = table
    for name, index in (("index_1", index_1), ("index_2", index_2)):
        if len(index) < 2 or any(later <= earlier for earlier, later in zip(index, index[1:])):
            raise StudyError(f"{where}: {name} is not increasing with two points or more")
    for value in index_1 + index_2 + [value for row in rows for value in row]:
        if not math.isfinite(value):
            raise StudyError(f"{where}: value {value} is not finite")
    return table


def describe(key):
    related_pin, timing_type, when = key
    return f"{related_pin} {timing_type}" + (f" when {when}" if when else "")


# INTERPOLATION
def inside(index, value):
    """The index position of value, or None past either end. A value within a billionth of the span of an
    end is taken as that end, because our index minus our capacitance plus the kit's lands on a kit index
    value only up to rounding."""
    tolerance = EDGE_TOLERANCE * (index[-1] - index[0])
    if value < index[0] - tolerance or value > index[-1] + tolerance:
        return None
    value = min(max(value, index[0]), index[-1])
    lower = min(bisect.bisect_right(index, value) - 1, len(index) - 2)
    return lower, (value - index[lower]) / (index[lower + 1] - index[lower])


def interpolate(table, slew, load):
    """Bilinear inside the grid, None outside it."""
    index_1, index_2, rows = table
    row_at, column_at = inside(index_1, slew), inside(index_2, load)
    if row_at is None or column_at is None:
        return None
    row, along_row = row_at
    column, along_column = column_at
    return ((1 - along_row) * (1 - along_column) * rows[row][column]
            + along_row * (1 - along_column) * rows[row + 1][column]
            + (1 - along_row) * along_column * rows[row][column + 1]
            + along_row * along_column * rows[row + 1][column + 1])


# COMPARISON
def tally(entries):
    return {"entries": entries, **{mode: {"errors": [], "outside": 0, "non_positive": 0} for mode in MODES}}


def compare(ours, kit, cell):
    """Every entry of our tables against the kit's, in both modes. An entry that meets a kit value at or
    below zero is counted apart, because it has no relative error."""
    our_pin, kit_pin = output_pin(ours, cell), output_pin(kit, cell)
    our_capacitance = edge_capacitance(our_pin, f"{ours}: {cell}", own=True)
    kit_capacitance = edge_capacitance(kit_pin, f"{kit}: {cell}", own=False)
    our_groups, kit_groups = load_groups(our_pin, f"{ours}: {cell}"), load_groups(kit_pin, f"{kit}: {cell}")
    for key in kit_groups:
        if key not in our_groups:
            raise StudyError(f"{ours}: {cell} has no group for {describe(key)}, which the kit has")

    results = {}
    for key, tables in our_groups.items():
        if key not in kit_groups:
            raise StudyError(f"{kit}: {cell} has no group for {describe(key)}")
        missing = set(tables) ^ set(kit_groups[key])
        if missing:
            raise StudyError(f"{ours} and {kit}: {cell} {describe(key)}: "
                             f"only one side has {', '.join(sorted(missing))}")
        results[key] = {}
        for kind in KINDS:
            if kind not in tables:
                continue
            edge = EDGE[kind]
            shift = kit_capacitance[edge] - our_capacitance[edge]
            index_1, index_2, rows = tables[kind]
            entry = tally(len(index_1) * len(index_2))
            for slew, row in zip(index_1, rows):
                for load, value in zip(index_2, row):
                    for mode, kit_load in (("index", load), ("outside", load + shift)):
                        reference = interpolate(kit_groups[key][kind], slew, kit_load)
                        if reference is None:
                            entry[mode]["outside"] += 1
                        elif reference <= 0:
                            entry[mode]["non_positive"] += 1
                        else:
                            entry[mode]["errors"].append((abs(value - reference) / reference * 100, slew, load))
            results[key][kind] = entry
    return {"groups": results, "ours": our_capacitance, "kit": kit_capacitance}


def summary(errors):
    """(median, worst entry) of [(|error| %, slew, index)], or None when nothing was compared."""
    if not errors:
        return None
    worst = errors[0]
    for error in errors[1:]:
        if error[0] > worst[0]:
            worst = error
    return statistics.median(error[0] for error in errors), worst


# REPORT
def totals(result):
    total = tally(0)
    for kinds in result["groups"].values():
        for entry in kinds.values():
            total["entries"] += entry["entries"]
            for mode in MODES:
                for name in ("errors", "outside", "non_positive"):
                    total[mode][name] += entry[mode][name]
    return total


def figures(errors):
    found = summary(errors)
    if found is None:
        return ["", "", ""]
    median, (worst, slew, load) = found
    return [f"{median:.2f}", f"{worst:.2f}", f"{slew:.4g}, {load:.4g}"]


def detail(result, mode):
    lines = ["| group | table | entries | compared | outside the kit's index | kit at or below 0 | median (%) | "
             "worst (%) | worst at slew (ns), index (pF) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for key, kinds in result["groups"].items():
        for kind, entry in kinds.items():
            counts = entry[mode]
            row = [describe(key), kind, str(entry["entries"]), str(len(counts["errors"])), str(counts["outside"]),
                   str(counts["non_positive"])] + figures(counts["errors"])
            lines.append("| " + " | ".join(row) + " |")
    total = totals(result)
    counts = total[mode]
    row = ["all", "", str(total["entries"]), str(len(counts["errors"])), str(counts["outside"]),
           str(counts["non_positive"])] + figures(counts["errors"])
    lines.append("| " + " | ".join(f"**{cell}**" if cell else "" for cell in row) + " |")
    return lines


def write(path, commit, run, directory, rows):
    out = [f"Generated by {GENERATOR} at commit {commit} from the run: {run}. Do not edit.", "",
           f"# {CELL}: our tables against the kit's at equal index and at equal outside load", ""]
    out += [
        f"The load index of a three-state output is the total net capacitance, which includes the pin "
        f"capacitance of {OUTPUT} itself. Our writer loads {OUTPUT} in the deck with the index minus our own "
        f"{OUTPUT} capacitance, measured with the driver off (rise_capacitance for cell_rise and "
        f"rise_transition, fall_capacitance for cell_fall and fall_transition). The two libraries carry "
        f"different {OUTPUT} capacitances (table below), so one index value stands for different loads "
        f"outside the pin.",
        "",
        "We compare every entry of our combinational and three-state enable tables in two ways:",
        "",
        "- (a) at equal index, with the kit's table taken at our slew and our index,",
        f"- (b) at equal outside load, with the kit's table taken at our slew and at our index minus our "
        f"{OUTPUT} capacitance plus the kit's, both for the edge of the table.",
        "",
        "The kit's table is interpolated bilinearly inside its grid. An entry whose slew or load falls outside "
        "the kit's index is not compared, nor is one where the kit's value is at or below zero. The error is "
        "|ours - kit| / kit in percent. Groups are matched by related_pin, timing_type and when. The "
        "three-state disable groups are left out, because their columns do not depend on load.",
        "",
        f"Our libraries are the per-cell files in {directory}, and the kit's are the Liberty files of the PDK "
        f"at the same corner.",
        "",
        "## Summary",
        "",
        "| library | corner | entries | compared (a) | median (a) (%) | worst (a) (%) | compared (b) | "
        "median (b) (%) | worst (b) (%) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for library, corner, result in rows:
        if result is None:
            out.append(f"| {library} | {corner} | not compared | | | | | | |")
            continue
        total = totals(result)
        cells = [library, corner, str(total["entries"])]
        for mode in MODES:
            cells += [str(len(total[mode]["errors"]))] + figures(total[mode]["errors"])[:2]
        out.append("| " + " | ".join(cells) + " |")
    missing = [f"{library} at {corner}" for library, corner, result in rows if result is None]
    if missing:
        out += ["", f"Not compared, because the kit ships no Liberty there: {', '.join(missing)}. "
                    "Our file was read all the same."]

    out += ["", f"## {OUTPUT} capacitance", "",
            "| library | corner | ours, rise (pF) | ours, fall (pF) | kit, rise (pF) | kit, fall (pF) |",
            "|---|---|---|---|---|---|"]
    for library, corner, result in rows:
        if result is not None:
            out.append(f"| {library} | {corner} | {result['ours']['rise']:.7f} | {result['ours']['fall']:.7f} | "
                       f"{result['kit']['rise']:.7f} | {result['kit']['fall']:.7f} |")

    for library, corner, result in rows:
        if result is None:
            continue
        out += ["", f"## {library} at {corner}", "", "(a) At equal index:", ""] + detail(result, "index")
        out += ["", "(b) At equal outside load:", ""] + detail(result, "outside")

    with open(path, "w") as file:
        file.write("\n".join(out) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("commit")
    parser.add_argument("run")
    parser.add_argument("--lib", default="lib")
    parser.add_argument("--out", default=REPORT)
    arguments = parser.parse_args(argv)

    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set")
    rows = []
    corners = corners_of(arguments.lib)
    for library in LIBRARIES:
        for corner in corners:
            ours, kit = our_path(arguments.lib, library, corner), kit_path(root, library, corner)
            if not os.path.isfile(ours):
                raise StudyError(f"{ours}: no such file")
            cell = f"sky130_fd_sc_{library}__{CELL}"
            if os.path.exists(kit):
                rows.append((library, corner, compare(ours, kit, cell)))
            else:
                pin = output_pin(ours, cell)
                edge_capacitance(pin, f"{ours}: {cell}", own=True)
                load_groups(pin, f"{ours}: {cell}")
                rows.append((library, corner, None))
    write(arguments.out, arguments.commit, arguments.run, arguments.lib, rows)
    print(f"{arguments.out}: {sum(1 for row in rows if row[2])} of {len(rows)} library corners compared")


if __name__ == "__main__":
    try:
        main()
    except StudyError as error:
        sys.exit(f"three_state_load: {error}")
