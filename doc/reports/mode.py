#!/usr/bin/env python3
"""Writes doc/reports/mode.md: extracted inv_1 with and without the kit's compatibility mode.

usage: doc/reports/mode.py COMMIT [--work DIR] [--jobs N] [--output FILE]
Runs one deck a library and corner twice, in a folder whose .spiceinit `fawave spiceinit` wrote
(the kit's spinit, then one thread) and in one that sets one thread alone, and `fawave point` at
the same slew and load. COMMIT is the commit whose build/fawave ran. A missing measure, an
unparsed line, a failed run or a point that disagrees with the deck fails.
"""
import argparse
import concurrent.futures
import datetime
import gzip
import os
import re
import subprocess
import sys
import time

CORNERS = ["tt_025C_1v80", "ss_n40C_1v44", "ss_n40C_1v28", "ss_n40C_1v60", "ss_100C_1v60", "ff_n40C_1v95",
           "ff_100C_1v95"]
LIBRARIES = ["hdll", "hd"]
SLEW_NS = 0.1    # table slew: the 20 to 80 % time over the library's derate, as char drives its input
LOAD_PF = 0.01
BOUND = (0.05, 2e-12)  # the specification's 5 % or 2 ps
WITHOUT_MODE = "set num_threads=1\n"
MEASURES = ["fall_in", "rise_out", "rise_in", "fall_out"]

DECK = """* fawave mode study: {cell} at {corner}
.lib "{models}" {process}
.include "{netlist}"
.temp {temperature}
.option reltol=1e-5

vpwr VPWR 0 {vdd}
vpb VPB 0 {vdd}
vgnd VGND 0 0
vnb VNB 0 0
vin A 0 pwl(0 {vdd} {start} {vdd} {fall_end} 0 {rise_start} 0 {rise_end} {vdd})
xdut A VGND VNB VPB VPWR Y {cell}
cload Y 0 {load}

.control
set noaskquit
tran {step} {stop} 0 {step}
meas tran fall_in when v(a)={half} fall=1
meas tran rise_out when v(y)={half} rise=1
meas tran rise_in when v(a)={half} rise=1
meas tran fall_out when v(y)={half} fall=1
{bins}
.endc
.end
"""


class StudyError(Exception):
    pass


# KIT
def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set")
    return os.path.join(root, "sky130A")


def shipped_header(library):
    """Derate and thresholds of the library's tt_025C_1v80 header, as char reads them."""
    if library == "hd":
        path = os.path.join(kit_root(), "libs.ref", "sky130_fd_sc_hd", "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")
        text = open(path).read()
    else:
        path = os.path.join(os.path.dirname(kit_root()), "sky130_fd_sc_hdll", "nldm", "sky130_fd_sc_hdll__tt_025C_1v80.lib.gz")
        text = gzip.open(path, "rt").read()
    return read_header(text[:text.index("cell (")], path)


def read_header(text, path):
    values = {}
    for name in ["slew_derate_from_library", "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall",
                 "input_threshold_pct_fall", "input_threshold_pct_rise", "output_threshold_pct_rise",
                 "output_threshold_pct_fall"]:
        found = re.findall(r"\b" + name + r"\s*:\s*([-0-9.eE+]+)\s*;", text)
        if len(found) != 1:
            raise StudyError(f"{path}: {len(found)} values of {name}, not one")
        values[name] = float(found[0])
    thresholds = {values[name] for name in values if name.startswith(("input", "output"))}
    if len(thresholds) != 1:
        raise StudyError(f"{path}: input and output thresholds differ ({sorted(thresholds)}), the deck measures at one")
    return values


def corner_of(name):
    match = re.fullmatch(r"(tt|ss|ff)_(n?)(\d+)C_(\d)v(\d\d)", name)
    if not match:
        raise StudyError(f"corner {name} does not parse")
    process, minus, degrees, volts, hundredths = match.groups()
    return process, (-1 if minus else 1) * int(degrees), int(volts) + int(hundredths) / 100


# DECK
def render(library, corner, header, root):
    process, temperature, vdd = corner_of(corner)
    cell = f"sky130_fd_sc_{library}__inv_1"
    derate = header["slew_derate_from_library"]
    ramp = SLEW_NS * 1e-9 * derate / ((header["slew_upper_threshold_pct_fall"] - header["slew_lower_threshold_pct_fall"]) / 100)
    start, settle = 50e-12, 10e-9
    bins = "\n".join(f"showmod m.xdut.{device}.msky130_fd_pr__{model} : lmin lmax wmin wmax"
                     for device, model, _, _ in transistors(os.path.join(root, "build", "extracted", library, cell + ".spice")))
    return DECK.format(cell=cell, corner=corner, models=os.path.join(kit_root(), "libs.tech", "combined", "sky130.lib.spice"),
                       process=process, netlist=os.path.join(root, "build", "extracted", library, cell + ".spice"),
                       temperature=temperature, vdd=vdd, start=start, fall_end=start + ramp,
                       rise_start=start + ramp + settle, rise_end=start + 2 * ramp + settle, load=LOAD_PF * 1e-12,
                       step="0.2p", stop=f"{start + 2 * ramp + 2 * settle:.6g}", half=header["input_threshold_pct_fall"] / 100 * vdd,
                       bins=bins)


def transistors(netlist):
    """(instance, model less its prefix, w, l in um) of every X card of the extracted cell."""
    found = []
    for line in open(netlist):
        words = line.split()
        if words and words[0][0] in "Xx":
            model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
            if model is None:
                raise StudyError(f"{netlist}: {words[0]} names no sky130_fd_pr model")
            sizes = dict(word.split("=", 1) for word in words if "=" in word)
            if "w" not in sizes or "l" not in sizes:
                raise StudyError(f"{netlist}: {words[0]} has no w or l")
            found.append((words[0].lower(), model[len("sky130_fd_pr__"):], float(sizes["w"]), float(sizes["l"])))
    if not found:
        raise StudyError(f"{netlist}: no transistor")
    return found


# LOG
def read_log(text, log):
    if any(line.startswith("Error") for line in text.splitlines()):
        raise StudyError(f"{log}: ngspice printed an error")
    values = {}
    for name in MEASURES:
        found = re.findall(r"^" + name + r"\s*=\s*(\S+)", text, re.M)
        if len(found) != 1:
            raise StudyError(f"{log}: {len(found)} values of {name}, not one")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise StudyError(f"{log}: {name} is not a number: {found[0]}") from None
    bins = [tuple(float(value) for value in match) for match in
            re.findall(r"lmin\s+(\S+)\s+lmax\s+(\S+)\s+wmin\s+(\S+)\s+wmax\s+(\S+)", text)]
    return {"rise_ps": (values["rise_out"] - values["fall_in"]) * 1e12,
            "fall_ps": (values["fall_out"] - values["rise_in"]) * 1e12, "bins": bins}


def change_pct(without, with_mode):
    """The change that the mode makes, in percent of the figure without it."""
    if not without > 0:
        raise StudyError(f"a delay of {without} ps without the mode")
    return (with_mode / without - 1) * 100


def within_bound(value, reference):
    fraction, absolute = BOUND
    return abs(value - reference) / max(fraction * abs(reference), absolute * 1e12)


# RUNS
def run_deck(folder, deck, init):
    os.makedirs(folder, exist_ok=True)
    if init is None:
        subprocess.run(["build/fawave", "spiceinit", folder], check=True)
    else:
        with open(os.path.join(folder, ".spiceinit"), "w") as file:
            file.write(init)
    with open(os.path.join(folder, "inverter.sp"), "w") as file:
        file.write(deck)
    log = os.path.join(folder, "inverter.log")
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", "inverter.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                env=dict(os.environ, OMP_NUM_THREADS="1")).returncode
    if status != 0:
        raise StudyError(f"{log}: ngspice exited with {status}")
    return read_log(open(log).read(), log)


def run_point(folder, library, corner):
    run = subprocess.run(["build/fawave", "point", "--cell", "inv_1", "--library", library, "--corner", corner,
                          "--slew", str(SLEW_NS), "--load", str(LOAD_PF), "--work", folder],
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise StudyError(f"fawave point {library} {corner} exited with {run.returncode}: {run.stderr.strip()}")
    return read_point(run.stdout, f"fawave point {library} {corner}")


def read_point(text, where):
    delays = {}
    for line in text.splitlines():
        if line.startswith("#") or not line.strip():
            continue
        words = line.split()
        if len(words) < 4:
            raise StudyError(f"{where}: unparsed line: {line}")
        delays[words[0]] = float(words[3]) * 1e3
    if set(delays) != {"A_fall_Y_rise", "A_rise_Y_fall"}:
        raise StudyError(f"{where}: arcs {sorted(delays)}, not A_fall_Y_rise and A_rise_Y_fall")
    return {"rise_ps": delays["A_fall_Y_rise"], "fall_ps": delays["A_rise_Y_fall"]}


def study(root, work, jobs):
    headers = {library: shipped_header(library) for library in LIBRARIES}
    tasks = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for library in LIBRARIES:
            for corner in CORNERS:
                deck = render(library, corner, headers[library], root)
                base = os.path.join(work, f"{library}_{corner}")
                tasks[(library, corner, "with")] = pool.submit(run_deck, base + "_with", deck, None)
                tasks[(library, corner, "without")] = pool.submit(run_deck, base + "_without", deck, WITHOUT_MODE)
                tasks[(library, corner, "point")] = pool.submit(run_point, base + "_point", library, corner)
        results = {key: task.result() for key, task in tasks.items()}
    for (library, corner, kind), result in results.items():
        if kind != "point":
            continue
        deck = results[(library, corner, "with")]
        for edge in ["rise_ps", "fall_ps"]:
            ratio = within_bound(result[edge], deck[edge])
            if ratio > 1:
                raise StudyError(f"fawave point {library} {corner} {edge[:4]} {result[edge]:.2f} ps against the deck's "
                                 f"{deck[edge]:.2f} ps: {ratio:.2f} of the bound")
    return results


# REPORT
def bin_text(bin_range):
    lmin, lmax, wmin, wmax = bin_range
    return f"L {lmin * 1e6:g} to {lmax * 1e6:g} um, W {wmin * 1e6:g} to {wmax * 1e6:g} um"


def report(results, context):
    out = ["# Extracted inv_1 with and without the kit's compatibility mode", "",
           "Generated by doc/reports/mode.py; do not edit. "
           f"Run: `doc/reports/mode.py {context['commit']} --jobs {context['jobs']}` at commit {context['commit']}, "
           f"{context['date']}, on {context['cores']} cores, {context['wall']:.0f} s of wall time, {context['ngspice']}.", "",
           f"Each library and corner runs one deck of the extracted inv_1 twice: in a folder whose .spiceinit is the kit's "
           f"spinit followed by one thread (written by `fawave spiceinit`), and in one whose .spiceinit sets one thread "
           f"alone. The input is a straight ramp whose 20 to 80 % time is {SLEW_NS * 1000:g} ps times the library's "
           f"slew derate, as char drives a table slew of {SLEW_NS:g} ns, and the load is {LOAD_PF * 1000:g} fF. The step "
           f"is fixed at 0.2 ps. `fawave point` at the same slew and load must agree with the run in the mode within "
           f"the specification's 5 % or 2 ps, and did at every point.", "",
           "## Delay change made by the mode", "",
           "The change is the delay in the mode over the delay without it, less one.", "",
           "| library | edge | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for library in LIBRARIES:
        for edge, name in [("rise_ps", "Y rise"), ("fall_ps", "Y fall")]:
            cells = [f"{change_pct(results[(library, corner, 'without')][edge], results[(library, corner, 'with')][edge]):+.1f} %"
                     for corner in CORNERS]
            out.append(f"| {library} | {name} | " + " | ".join(cells) + " |")
    out += ["", "## Delays", "", "In ps: without the mode, in the mode, and `fawave point` (which runs in the mode).", "",
            "| library | corner | Y rise without | Y rise in the mode | point | Y fall without | Y fall in the mode | point |",
            "|---|---|---|---|---|---|---|---|"]
    for library in LIBRARIES:
        for corner in CORNERS:
            without, with_mode, point = (results[(library, corner, kind)] for kind in ["without", "with", "point"])
            out.append(f"| {library} | {corner} | {without['rise_ps']:.2f} | {with_mode['rise_ps']:.2f} | {point['rise_ps']:.2f} | "
                       f"{without['fall_ps']:.2f} | {with_mode['fall_ps']:.2f} | {point['fall_ps']:.2f} |")
    out += ["", "## Model bins", "",
            "The bin that ngspice took for each transistor of the extracted cell (`showmod` after the run, the bin's "
            "length and width range), the same at every corner of the run.", "",
            "| library | transistor | w, l | without the mode | in the mode |", "|---|---|---|---|---|"]
    for library in LIBRARIES:
        devices = transistors(os.path.join(context["root"], "build", "extracted", library, f"sky130_fd_sc_{library}__inv_1.spice"))
        seen = {kind: {tuple(results[(library, corner, kind)]["bins"]) for corner in CORNERS} for kind in ["without", "with"]}
        for kind in seen:
            if len(seen[kind]) != 1 or len(next(iter(seen[kind]))) != len(devices):
                raise StudyError(f"{library}: the bins {kind} the mode differ between corners or miss a transistor")
        for index, (device, model, width, length) in enumerate(devices):
            out.append(f"| {library} | {device.upper()} {model} | {width:g}, {length:g} um | "
                       f"{bin_text(next(iter(seen['without']))[index])} | {bin_text(next(iter(seen['with']))[index])} |")
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("commit")
    parser.add_argument("--work", default="build/mode")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--output", default="doc/reports/mode.md")
    arguments = parser.parse_args()
    root = os.getcwd()
    if not os.path.exists(os.path.join(root, "decks", "char.sp")):
        raise StudyError("run from the project's top folder")
    found = subprocess.run(["git", "rev-parse", "--short=7", "--verify", "--quiet", arguments.commit + "^{commit}"],
                           capture_output=True, text=True)
    if found.returncode != 0:
        raise StudyError(f"{arguments.commit} is not a commit")
    version = re.search(r"ngspice-\S+", subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout)
    if not version:
        raise StudyError("ngspice -v names no version")
    started = time.monotonic()
    results = study(root, os.path.abspath(arguments.work), arguments.jobs)
    context = {"root": root, "commit": found.stdout.strip(), "jobs": arguments.jobs, "cores": len(os.sched_getaffinity(0)),
               "date": datetime.date.today().isoformat(), "wall": time.monotonic() - started, "ngspice": version.group(0)}
    text = report(results, context)
    with open(arguments.output, "w") as file:
        file.write(text)


if __name__ == "__main__":
    try:
        main()
    except StudyError as error:
        print(f"mode.py: {error}", file=sys.stderr)
        sys.exit(1)
