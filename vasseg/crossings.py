"""Block benches at the crossings of process, temperature, supplies and passives."""

import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
KIT_LIBRARY = os.path.join("$PDK_ROOT", "sky130A", "libs.tech", "combined", "sky130.lib.spice")


class CrossingError(Exception):
    pass


class Crossing:
    def __init__(self, name, process, passives, temp, vdd, vlogic, reason):
        self.name = name
        self.process = process
        self.passives = passives
        self.temp = temp
        self.vdd = vdd
        self.vlogic = vlogic
        self.reason = reason


# Typical first, as the reference
CROSSINGS = [
    Crossing("tt", "tt", "nominal", 27, 3.6, 1.8, "reference, the typical corner"),
    Crossing("ss_cold_2v7", "ss", "high", -40, 2.7, 1.62, "slow and cold at the low supply"),
    Crossing("ff_hot_2v7", "ff", "low", 125, 2.7, 1.98, "fast and hot at the low supply"),
    Crossing("fs_cold_4v2", "fs", "nominal", -40, 4.2, 1.62,
             "slow NMOS pull-downs at 1.62 V against fast PMOS at 4.2 V (shifter contention)"),
    Crossing("sf_hot_4v2", "sf", "nominal", 125, 4.2, 1.62, "fast NMOS leakage at 125 C and 4.2 V"),
    Crossing("ff_passives_high", "ff", "high", -40, 2.7, 1.98,
             "high passives against fast transistors, where the gaps are shortest"),
    Crossing("ss_passives_low", "ss", "low", 125, 2.7, 1.62,
             "low passives against slow transistors, where the stages are slowest"),
]

# Figures that each bench must print. Others that it prints are kept too.
FIGURES = {
    "ls": ["delay_rise_ns", "delay_fall_ns", "idle_ua"],
    "sup": ["en_peak_v", "ok_vddl_v", "ok_margin_v", "en_dropout_v", "lsoff_delay_ns", "idle_ua"],
    "dtg": ["gap_rise_ns", "gap_fall_ns", "idle_ua"],
    "unit": ["skew_ns"],
    "zcd": ["trip_mv", "delay_ns", "i_off_ma", "i_off_111_ma", "armed_ua", "idle_ua"],
}

# Figures shown in the tables, where a bench prints them
COLUMNS = {
    "ls": ["delay_rise_ns", "delay_fall_ns", "idle_ua"],
    "sup": ["en_peak_v", "ok_vddl_v", "shifter_vddl_v", "ok_margin_v", "ok_delay_us", "en_dropout_v",
            "lsoff_delay_ns", "idle_ua"],
    "dtg": ["gap_rise_ns", "gap_fall_ns", "delay_ns", "idle_ua"],
    "unit": ["tp_on_p_ns", "tp_off_p_ns", "tp_on_n_ns", "tp_off_n_ns", "skew_ns", "qg_pc"],
    "zcd": ["trip_mv", "trip_111_mv", "delay_ns", "i_off_ma", "i_off_111_ma", "armed_ua", "idle_ua"],
}

# Kit sections whose passive parameters stand for each level
PASSIVE_SECTIONS = {"high": "hh", "low": "ll"}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
# A gmin stepping that fails before another one completes is not an error, but an operating
# point that falls back to a transient one leaves latches undecided.
ERROR_LINE = re.compile(r"\berror\b|timestep too small|aborted|no convergence|transient op"
                        r"|source stepping failed|no such vector", re.IGNORECASE)


def kit_sections(path):
    """Lines of each .lib section of the kit's combined library."""
    sections = {}
    current = None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) == 2 and words[0].lower() == ".lib":
                current = words[1]
                sections[current] = []
            elif words and words[0].lower() == ".endl":
                current = None
            elif current is not None and line.strip() and not line.startswith("*"):
                sections[current].append(line.rstrip("\n"))
    return sections


def is_passive_line(line):
    return any(key in line for key in ("parameters_res_", "parameters_cap_", "rescap/"))


def model_header(crossing, library_path):
    """The kit's section for the transistors, with the passives of another section."""
    sections = kit_sections(library_path)
    if crossing.process not in sections:
        raise CrossingError(f"{library_path}: no section {crossing.process}")
    lines = sections[crossing.process]
    if crossing.passives != "nominal":
        donor = sections.get(PASSIVE_SECTIONS[crossing.passives])
        if donor is None:
            raise CrossingError(f"{library_path}: no section {PASSIVE_SECTIONS[crossing.passives]}")
        # Every section lists its passive files in the same order, so they swap one for one
        passives = iter([line for line in donor if is_passive_line(line)])
        count = sum(is_passive_line(line) for line in donor)
        if count != sum(is_passive_line(line) for line in lines):
            raise CrossingError(f"{library_path}: sections {crossing.process} and "
                                f"{PASSIVE_SECTIONS[crossing.passives]} list different passive files")
        lines = [next(passives) if is_passive_line(line) else line for line in lines]

    # Paths in the library are relative to its own folder
    folder = os.path.dirname(library_path)
    header = []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".include":
            line = f".include {os.path.join(folder, words[1])}"
        header.append(line)
    return header


def rewrite_deck(text, crossing, header):
    """The deck with its models, temperature and supplies replaced by the crossing's."""
    lines = text.splitlines()
    title, body = lines[0], lines[1:]
    rewritten = []
    replaced_library = False
    for line in body:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".lib" and len(words) == 3 and words[1].endswith("sky130.lib.spice"):
            rewritten.extend(header)
            replaced_library = True
            continue
        if keyword == ".temp":
            continue
        if keyword == ".param":
            line = re.sub(r"\b(vdd|vlogic)\s*=\s*\S+", "", line)
            if not line.split()[1:]:
                continue
        if keyword == ".include" and len(words) == 2:
            path = os.path.expandvars(words[1])
            if not os.path.isabs(path):
                path = os.path.normpath(os.path.join(BENCHES, path))
            line = f".include {path}"
        rewritten.append(line)
    if not replaced_library:
        raise CrossingError("the deck has no .lib line of the kit's combined library")
    settings = [f".param vdd={crossing.vdd} vlogic={crossing.vlogic}", f".temp {crossing.temp}"]
    return "\n".join([title] + settings + rewritten) + "\n"


def kit_passives(bench):
    """Whether a bench, or a project file that it includes, holds a kit resistor or capacitor."""
    paths = [os.path.join(BENCHES, f"{bench}.sp")]
    found = False
    while paths:
        path = paths.pop()
        with open(path) as handle:
            text = handle.read()
        found = found or re.search(r"sky130_fd_pr__(res|cap)_", text) is not None
        for included in re.findall(r"^\s*\.include\s+(\S+)", text, re.MULTILINE | re.IGNORECASE):
            included = os.path.normpath(os.path.join(os.path.dirname(path), os.path.expandvars(included)))
            if included.startswith(ROOT + os.sep) and os.path.isfile(included):
                paths.append(included)
    return found


def parse_figures(output, required, where):
    """The 'name = number' lines of an ngspice run, every required one present."""
    errors = [line.strip() for line in output.splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise CrossingError(f"{where}: ngspice reported {errors[0]!r}")
    figures = {}
    for line in output.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise CrossingError(f"{where}: {line.strip()!r} is not a number") from None
    missing = [name for name in required if name not in figures]
    if missing:
        raise CrossingError(f"{where}: missing {', '.join(missing)}")
    return figures


def run_bench(bench, crossing, build, library_path):
    folder = os.path.join(build, crossing.name, bench)
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    os.makedirs(folder)
    with open(os.path.join(BENCHES, f"{bench}.sp")) as handle:
        deck = rewrite_deck(handle.read(), crossing, model_header(crossing, library_path))
    with open(os.path.join(folder, f"{bench}.sp"), "w") as handle:
        handle.write(deck)

    # ngspice reads .spiceinit from the folder it runs in
    shutil.copy(os.path.join(ROOT, ".spiceinit"), folder)

    result = subprocess.run(["ngspice", "-b", f"{bench}.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(output)
    where = f"{bench} at {crossing.name}"
    if result.returncode != 0:
        raise CrossingError(f"{where}: ngspice exited with {result.returncode}")
    return parse_figures(output, FIGURES[bench], where)


# Budgets

def shifter_budget(figures, crossing):
    delay = max(figures["delay_rise_ns"], figures["delay_fall_ns"])
    misses = []
    if delay > 3.0:
        misses.append(f"delay {delay:.3g} ns over 3 ns")
    if figures["idle_ua"] > 1.0:
        misses.append(f"static current {figures['idle_ua']:.3g} uA")
    return misses


def generator_budget(figures, crossing):
    misses = []
    for name in ("gap_rise_ns", "gap_fall_ns"):
        if figures[name] < 1.0:
            misses.append(f"{name} {figures[name]:.3g} ns under 1.0 ns")
        if figures[name] > 4.0:
            misses.append(f"{name} {figures[name]:.3g} ns over 4.0 ns")
    if figures["idle_ua"] > 60:
        misses.append(f"idle current {figures['idle_ua']:.3g} uA over 60 uA")
    return misses


def supervisor_budget(figures, crossing):
    misses = []
    if figures["idle_ua"] > 5:
        misses.append(f"current {figures['idle_ua']:.3g} uA over 5 uA")
    if not 0 < figures["ok_vddl_v"] < 1.62:
        misses.append(f"ok asserts at vddl {figures['ok_vddl_v']:.3g} V")
    if figures["ok_margin_v"] <= 0:
        misses.append(f"ok asserts {-figures['ok_margin_v']:.3g} V before the shifters work")
    if figures["lsoff_delay_ns"] > 3:
        misses.append(f"lsoff delay {figures['lsoff_delay_ns']:.3g} ns over 3 ns")
    for name in ("en_peak_v", "en_dropout_v"):
        if figures[name] > 0.5:
            misses.append(f"{name} {figures[name]:.3g} V over 0.5 V")
    return misses


def unit_budget(figures, crossing):
    if figures["skew_ns"] > 0.3:
        return [f"skew {figures['skew_ns']:.3g} ns over 0.3 ns"]
    return []


def comparator_budget(figures, crossing):
    misses = []
    if abs(figures["i_off_ma"]) > 5:
        misses.append(f"turn-off current {figures['i_off_ma']:.3g} mA outside 5 mA")
    if abs(figures["i_off_111_ma"]) > 5:
        misses.append(f"turn-off current at code 111 {figures['i_off_111_ma']:.3g} mA outside 5 mA")
    if figures["delay_ns"] > 6:
        misses.append(f"delay {figures['delay_ns']:.3g} ns over 6 ns")
    if figures["armed_ua"] > 25:
        misses.append(f"armed current {figures['armed_ua']:.3g} uA over 25 uA")
    if figures["idle_ua"] > 0.1:
        misses.append(f"idle current {figures['idle_ua']:.3g} uA over 0.1 uA")
    return misses


BUDGETS = {"ls": shifter_budget, "sup": supervisor_budget, "dtg": generator_budget, "unit": unit_budget,
           "zcd": comparator_budget}

# Each block's own row: the figure that it is judged on, and which end is worst
ROWS = {
    "ls": ("delay_ns", lambda f: max(f["delay_rise_ns"], f["delay_fall_ns"]), max),
    "dtg": ("gap_ns", lambda f: min(f["gap_rise_ns"], f["gap_fall_ns"]), min),
    "dtg_long": ("gap_ns", lambda f: max(f["gap_rise_ns"], f["gap_fall_ns"]), max),
    "unit": ("skew_ns", lambda f: f["skew_ns"], max),
    "sup": ("ok_vddl_v", lambda f: f["ok_vddl_v"], max),
    "sup_margin": ("ok_margin_v", lambda f: f["ok_margin_v"], min),
    "sup_current": ("idle_ua", lambda f: f["idle_ua"], max),
    "zcd": ("i_off_ma", lambda f: abs(f["i_off_ma"]), max),
    "zcd_111": ("i_off_111_ma", lambda f: abs(f["i_off_111_ma"]), max),
    "zcd_current": ("armed_ua", lambda f: f["armed_ua"], max),
}


def worst_crossing(results, row):
    """The crossing whose row figure is worst, skipping the reference and failed runs."""
    bench = row.split("_")[0]
    _, figure, pick = ROWS[row]
    candidates = [(figure(figures), name) for (block, name), figures in results.items()
                  if block == bench and name != "tt" and figures is not None]
    if not candidates:
        raise CrossingError(f"no crossing of {bench} gave its figures")
    value = pick(value for value, _ in candidates)
    return next(name for candidate, name in candidates if candidate == value), value


# Report

BLOCK_TITLES = {
    "ls": "Level shifter (vasseg_ls)",
    "sup": "Supervisor (vasseg_sup)",
    "dtg": "Dead-time generator (vasseg_dtg)",
    "unit": "Unit segment (vasseg_unit)",
    "zcd": "Zero-cross comparator (vasseg_zcd)",
}

BLOCK_NOTES = {
    "ls": "Budget: delay at most 3 ns, and no static current (read as below 1 uA).",
    "sup": ("Budget: current at most 5 uA, ok asserted after the shifters work and below the valid "
            "1.62 V, every enable below 0.5 V with vddl absent or lost, and lsoff reaching the "
            "group-4 enb line within 3 ns."),
    "dtg": ("Budget: gaps about 2.2 ns at 2.7 V and at most 4.0 ns at 4.2 V, judged here as 1.0 to "
            "4.0 ns at every crossing, and idle current at most 60 uA."),
    "unit": "Budget: driver skew at the 0.5 V crossings within 0.3 ns.",
    "zcd": ("Budget: current at the NMOS turn-off within 5 mA of zero in a 40 mA pulse at codes 001 and 111, "
            "comparator delay at most 6 ns, at most 25 uA while armed and no current while off "
            "(read as below 0.1 uA)."),
}


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines + [""]


def number(value):
    return f"{value:.3g}"


def report(results, failures, command):
    lines = [
        "Crossings",
        "=========",
        "",
        f"This file is generated by ``vasseg/crossings.py`` (``{command}``). Do not edit it by hand.",
        "",
        "Each block's shortest bench is run once, outside CI, on the schematic, at the crossings",
        "of process, temperature, supplies and passives that the specification's ranges allow",
        "and that the five sign-off corners leave out. The script copies each deck into its own",
        "folder under ``build/crossings/`` with the kit section, temperature and supplies of the",
        "crossing in place of its own, runs ngspice there, and reads the figures that it prints.",
        "Passives high or low take the resistor and capacitor parameters of the kit's ``hh`` or",
        "``ll`` section.",
        "",
    ]
    without = [bench for bench in FIGURES if not kit_passives(bench)]
    if without:
        names = " and ".join([", ".join(without[:-1]), without[-1]] if len(without) > 1 else without)
        lines[-1:-1] = [
            f"Note that the benches {names} hold no kit resistor or capacitor, so the passives",
            "change nothing in them, and there the two passive rows differ from their transistor",
            "section only in temperature and supplies.",
        ]
    lines += list_table(
        ["Crossing", "Transistors", "Passives", "Temperature (C)", "Vin (V)", "vlogic (V)", "Why"],
        [[c.name, c.process, c.passives, str(c.temp), str(c.vdd), str(c.vlogic), c.reason]
         for c in CROSSINGS])

    for bench in FIGURES:
        title = BLOCK_TITLES[bench]
        lines += [title, "-" * len(title), "", BLOCK_NOTES[bench], ""]
        names = [name for name in COLUMNS[bench]
                 if any(figures and name in figures for figures in
                        (results.get((bench, crossing.name)) for crossing in CROSSINGS))]
        rows = []
        for crossing in CROSSINGS:
            figures = results.get((bench, crossing.name))
            if figures is None:
                rows.append([crossing.name] + ["no result"] * len(names) + ["run failed"])
                continue
            misses = BUDGETS[bench](figures, crossing)
            rows.append([crossing.name] + [number(figures[name]) if name in figures else ""
                                           for name in names] + [", ".join(misses) or "met"])
        lines += list_table(["Crossing"] + names + ["Budget"], rows)

    lines += ["Worst crossings", "---------------", ""]
    rows = []
    for row, label in (("ls", "shifter delay (ns)"), ("dtg", "shortest generator gap (ns)"),
                       ("dtg_long", "longest generator gap (ns)"), ("unit", "driver skew (ns)"),
                       ("sup", "vddl at which ok asserts (V)"),
                       ("sup_margin", "ok's margin over the shifters (V)"),
                       ("sup_current", "supervisor current (uA)"),
                       ("zcd", "largest turn-off current at code 001 (mA)"),
                       ("zcd_111", "largest turn-off current at code 111 (mA)"),
                       ("zcd_current", "comparator current while armed (uA)")):
        try:
            name, value = worst_crossing(results, row)
            rows.append([label, name, number(value)])
        except CrossingError as error:
            rows.append([label, "none", str(error)])
    lines += list_table(["Row", "Worst crossing", "Figure"], rows)

    if failures:
        lines += ["Failed runs", "-----------", ""]
        lines += [f"- {failure}" for failure in failures] + [""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=os.path.join(ROOT, "build", "crossings"))
    parser.add_argument("--output", default=os.path.join(ROOT, "doc", "crossings.rst"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--benches", nargs="+", default=list(FIGURES), choices=list(FIGURES))
    args = parser.parse_args(argv)

    library_path = os.path.expandvars(KIT_LIBRARY)
    if not os.path.isfile(library_path):
        raise SystemExit(f"crossings: {library_path}: no such file")

    jobs = [(bench, crossing) for bench in args.benches for crossing in CROSSINGS]
    results = {}
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(run_bench, bench, crossing, args.build, library_path): (bench, crossing)
                   for bench, crossing in jobs}
        for future in concurrent.futures.as_completed(futures):
            bench, crossing = futures[future]
            try:
                results[(bench, crossing.name)] = future.result()
                shown = ", ".join(f"{k}={v:.4g}" for k, v in results[(bench, crossing.name)].items())
                print(f"{bench} {crossing.name}: {shown}", flush=True)
            except CrossingError as error:
                results[(bench, crossing.name)] = None
                failures.append(str(error))
                print(f"{bench} {crossing.name}: FAILED, {error}", flush=True)

    with open(args.output, "w") as handle:
        handle.write(report(results, sorted(failures), "make crossings"))
    print(f"crossings: wrote {os.path.relpath(args.output, ROOT)}")

    misses = [(bench, name) for (bench, name), figures in results.items()
              if figures is not None and BUDGETS[bench](figures, None)]
    for bench, name in sorted(misses):
        print(f"crossings: {bench} misses its budget at {name}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
