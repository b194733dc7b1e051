"""Datasheet of the stage and its plots, from a sign-off run and the model sweep (doc/datasheet.md)."""

import argparse
import csv
import io
import json
import math
import os
import re
import shlex
import statistics
import sys
import tempfile
import textwrap
import tomllib

from vasseg.model_parameters import parse_spice_number, read_filter
from vasseg.records import MeasurementError, parse_number

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

DEFAULTS = {
    "values": "build/signoff/vasseg/spec/values.csv",
    "model_sweep": "doc/model_sweep.csv",
    "model_parameters": "doc/model_parameters.csv",
    "spot_checks": "doc/spot_checks.csv",
    "config": "signoff/vasseg.toml",
    "layout_plot": "doc/vasseg_unit_layout.png",
    "out": "doc",
}

SWEEP_CORNERS = ("tt", "ss_hot", "ff_hot")
CODES = tuple(format(number, "03b") for number in range(1, 8))
LOADS_MA = (1, 2, 5, 10, 20, 50, 100)
GATE_CODES = ("000", "001", "010", "100", "111")
RESISTANCE_CODES = ("001", "010", "100", "111")
DRAWN_BLOCKS = ("vasseg_unit", "vasseg_ls", "vasseg_dtg", "vasseg_sup", "vasseg_zcd")

# The sections below read these rows, so a run must hold them. It may lack any other row, such as one
# whose bench is not built yet.
NEEDED_ROWS = ("function", "efficiency", "light_load_gain", "dead_time_rise", "dead_time_fall",
               "dead_time_rise_mismatch", "dead_time_fall_mismatch", "ron_total", "gate_charge_ratio",
               "drive_current", "switch_leakage", "powerup", "powerup_mismatch")

BLOCK_WORDS = {
    "vasseg_ls": "level shifters",
    "vasseg_dtg": "dead-time generator",
    "vasseg_sup": "supervisor",
    "vasseg_zcd": "zero-cross comparator",
    "vasseg_unit": "units",
}

PINS = {
    "pvin": ("power", "Source of the PMOS switches, Vin"),
    "avin": ("power", "Supply of the drivers, shifters, generator, supervisor and comparator, Vin"),
    "vddl": ("power", "Logic supply of pwm and the code"),
    "vss": ("ground", "Sources of the NMOS switches and ground of every block"),
    "pwm": ("input, vddl", "High turns the PMOS side on, so sw rises"),
    "en0": ("input, vddl", "Code bit 0, enables group 1 (unit 1)"),
    "en1": ("input, vddl", "Code bit 1, enables group 2 (units 2 and 3)"),
    "en2": ("input, vddl", "Code bit 2, enables group 4 (units 4 to 7)"),
    "dcm": ("input, vddl", "High enables diode emulation, low gives forced PWM"),
    "ibias": ("bias input", "Bias current into the generator's bias diode, sensed by the supervisor"),
    "sw": ("output", "Switch node, to the inductor"),
    "vout": ("analog input", "Output capacitor's node, for the anti-ring switch"),
}

SWEEP_COLUMNS = ("corner", "code", "iload_ma", "efficiency_pct")
SPOT_COLUMNS = ("corner", "code", "iload_ma", "model_pct", "transistor_pct", "error_pts")
PARAMETER_COLUMNS = (("corner", "vin_v", "temp_c", "dead_rise_ns", "dead_fall_ns",
                      "rp_route_ohm", "rn_route_ohm", "rp_unit_ohm", "rn_unit_ohm", "q_unit_pc")
                     + tuple(f"rp_{code}_ohm" for code in RESISTANCE_CODES)
                     + tuple(f"rn_{code}_ohm" for code in RESISTANCE_CODES)
                     + tuple(f"q_{code}_pc" for code in GATE_CODES))

CODE_COLOURS = ("#1f77b4", "#ff7f0e", "#2ca02c", "#d62728", "#9467bd", "#8c564b", "#17becf")
CORNER_STYLES = {"tt": "-", "ss_hot": "--", "ff_hot": ":"}
FIGURE_DPI = 100

class DatasheetError(MeasurementError):
    pass


def project_path(path):
    return path if os.path.isabs(path) else os.path.join(ROOT, path)


def shown_path(path):
    relative = os.path.relpath(os.path.abspath(path), ROOT)
    return path if relative.startswith("..") else relative


def need_file(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{shown_path(path)}: no such file")
    return path


def number(value):
    """Four significant digits, without an exponent for the figures of this datasheet."""
    if value is None:
        return "-"
    text = f"{value:.4g}"
    return f"{value:.2e}" if "e" in text else text


# Sign-off configuration

def read_config(path):
    need_file(path)
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    included = config.get("include")
    if included:
        include_path = project_path(included)
        need_file(include_path)
        with open(include_path, "rb") as handle:
            limits = tomllib.load(handle)
        config = {**limits, **config, "spec": limits.get("spec", []) + config.get("spec", [])}
    if not config.get("corner") or not config.get("spec"):
        raise DatasheetError(f"{shown_path(path)}: no [[corner]] or no [[spec]] found")
    return config


def core_label(config):
    """How the stage rows' netlist is made up, from the drawn cells of the configuration."""
    library = config.get("library", {}).get("cells", [])
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    schematic = [cell for cell in library if cell not in drawn]
    if not drawn:
        return "schematic"
    if not schematic:
        return "extracted core"
    unknown = [cell for cell in schematic if cell not in BLOCK_WORDS]
    if unknown:
        raise DatasheetError(f"no description of block {', '.join(unknown)}")
    return "extracted core, schematic " + " and ".join(BLOCK_WORDS[cell] for cell in schematic)


# Sign-off run

def comment_lines(path):
    """The leading '#' lines of a file, which name the run or generator that wrote it."""
    lines = []
    with open(path, newline="") as handle:
        for line in handle:
            if not line.startswith("#"):
                break
            lines.append(line[1:].strip())
    return lines


def read_csv(path, columns):
    need_file(path)
    with open(path, newline="") as handle:
        text = handle.read()
    lines = text.splitlines()
    skipped = 0
    while skipped < len(lines) and lines[skipped].startswith("#"):
        skipped += 1
    reader = csv.DictReader(io.StringIO("\n".join(lines[skipped:])))
    if reader.fieldnames is None:
        raise DatasheetError(f"{shown_path(path)}: no header line")
    missing = [column for column in columns if column not in reader.fieldnames]
    if missing:
        raise DatasheetError(f"{shown_path(path)}: missing column {', '.join(missing)}")
    rows = []
    for line_number, row in enumerate(reader, skipped + 2):
        if None in row or any(row[name] is None for name in reader.fieldnames):
            raise DatasheetError(f"{shown_path(path)}:{line_number}: field count differs from the header")
        rows.append((line_number, row))
    if not rows:
        raise DatasheetError(f"{shown_path(path)}: no rows")
    return rows


def at_suffixes(spec):
    """The settings that a row's at table adds to each place, one for each point of its sweep."""
    points = [""]
    for key, value in spec.get("at", {}).items():
        values = value if isinstance(value, list) else [value]
        points = [f"{point} {key}={setting}" for point in points for setting in values]
    return points


def expected_places(spec, corners):
    names = spec.get("corners", corners)
    samples = spec.get("samples")
    suffixes = at_suffixes(spec)
    if samples:
        return [f"{corner}{suffix} sample {index}" for corner in names for suffix in suffixes
                for index in range(1, samples + 1)]
    return [f"{corner}{suffix}" for corner in names for suffix in suffixes]


def corner_of(where):
    return where.split(" sample ")[0].split(" ")[0]


def read_signoff(path, config):
    """Every [[spec]] row with its values, checked for whole corner and sample coverage."""
    corners = [corner["name"] for corner in config["corner"]]
    values = {}
    netlists = {}
    for line, row in read_csv(path, ("row", "where", "value", "unit", "netlist")):
        where = f"{shown_path(path)}:{line}"
        name = row["row"]
        values.setdefault(name, []).append((row["where"], parse_number(row["value"], where), row["unit"]))
        netlists.setdefault(name, set()).add(row["netlist"])

    known = {spec["name"] for spec in config["spec"]}
    unknown = sorted(set(values) - known)
    if unknown:
        raise DatasheetError(f"{shown_path(path)}: rows {', '.join(unknown)} are not in the configuration")

    rows = []
    for spec in config["spec"]:
        name = spec["name"]
        entry = {"spec": spec, "values": [], "netlist": None}
        if name not in values:
            if name in NEEDED_ROWS:
                raise DatasheetError(f"{shown_path(path)}: missing row {name}")
            rows.append(entry)
            continue
        places = expected_places(spec, corners)
        found = {where for where, _, _ in values[name]}
        missing = [place for place in places if place not in found]
        if missing:
            raise DatasheetError(f"{shown_path(path)}: row {name} has no value at {', '.join(missing[:3])}"
                                 + (f" and {len(missing) - 3} more" if len(missing) > 3 else ""))
        extra = sorted(found - set(places))
        if extra:
            raise DatasheetError(f"{shown_path(path)}: row {name} has values at {', '.join(extra[:3])}, "
                                 "which its configuration does not run")
        units = {unit for _, _, unit in values[name]}
        if units != {spec["unit"]}:
            raise DatasheetError(f"{shown_path(path)}: row {name} is in {', '.join(sorted(units))}, "
                                 f"its limit in {spec['unit']}")
        if len(netlists[name]) != 1:
            raise DatasheetError(f"{shown_path(path)}: row {name} mixes netlists {sorted(netlists[name])}")
        entry["values"] = [(where, value) for where, value, _ in values[name]]
        entry["netlist"] = netlists[name].pop()
        rows.append(entry)
    return rows


def row_figures(entry):
    """Least, typical and greatest value. Typical is the median at tt, if the row runs there."""
    numbers = [value for _, value in entry["values"]]
    if not numbers:
        return None, None, None
    typical = [value for where, value in entry["values"] if corner_of(where) == "tt"]
    return min(numbers), (statistics.median(typical) if typical else None), max(numbers)


def read_status(path, rows):
    """Signoff's own status of each row, from table.md of the same run, and a check that both files agree."""
    need_file(path)
    table = {}
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip().startswith("|")]
    if len(lines) < 3:
        raise DatasheetError(f"{shown_path(path)}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    for column in ("Row", "Least", "Greatest", "Status"):
        if column not in header:
            raise DatasheetError(f"{shown_path(path)}: missing column {column}")
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise DatasheetError(f"{shown_path(path)}: {line!r} has {len(cells)} cells, header {len(header)}")
        table[cells[header.index("Row")]] = dict(zip(header, cells))

    for entry in rows:
        spec = entry["spec"]
        if spec["about"] not in table:
            # A row added to the configuration after the run
            if entry["values"]:
                raise DatasheetError(f"{shown_path(path)}: missing row {spec['about']!r}")
            entry["status"] = "not in the run"
            continue
        cells = table[spec["about"]]
        status = cells["Status"]
        if status.startswith("met"):
            entry["status"] = "met"
        elif status.startswith("missed"):
            entry["status"] = "missed"
        elif status.startswith("not measured"):
            entry["status"] = "not measured"
        else:
            raise DatasheetError(f"{shown_path(path)}: status {status!r} of {spec['name']} is not understood")
        if (entry["status"] == "not measured") != (not entry["values"]):
            raise DatasheetError(f"{shown_path(path)}: row {spec['name']} is {status!r} there "
                                 f"but has {len(entry['values'])} values in values.csv")
        least, _, greatest = row_figures(entry)
        for column, value in (("Least", least), ("Greatest", greatest)):
            if value is None:
                continue
            shown = parse_number(cells[column], f"{shown_path(path)}: {spec['name']} {column}")
            if not math.isclose(shown, value, rel_tol=1e-4, abs_tol=1e-9):
                raise DatasheetError(f"{shown_path(path)}: {spec['name']} {column} is {shown:g} there and "
                                     f"{value:g} in values.csv, so the two files are not of one run")


def read_report(path):
    need_file(path)
    with open(path) as handle:
        try:
            return json.load(handle)
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{shown_path(path)}: {error}") from None


def block_facts(folder):
    """Area and the DRC and LVS status of each drawn block, from its own run's report."""
    facts = {}
    for cell in DRAWN_BLOCKS:
        path = os.path.join(folder, cell, "report.json")
        report = read_report(path)
        try:
            area = report["figures"][f"{cell}.area_um2"]
            checks = {check: report["checks"][check]["status"] for check in ("drc", "lvs")}
            notes = list(report["checks"]["drc"].get("notes", []))
        except (KeyError, TypeError, AttributeError):
            raise DatasheetError(f"{shown_path(path)}: no {cell}.area_um2 figure or no drc and lvs checks") from None
        if not isinstance(area, (int, float)) or not area > 0:
            raise DatasheetError(f"{shown_path(path)}: area {area!r} is not a positive number")
        facts[cell] = {"area": float(area), "verdict": report.get("verdict", "unknown"), "drc_notes": notes,
                       **checks}
    return facts


# Model sweep and block parameters

def generator_label(path):
    lines = comment_lines(need_file(path))
    if not lines:
        raise DatasheetError(f"{shown_path(path)}: no first line naming its generator")
    match = re.search(r"at commit (\S+?)( with local changes)?(;|$)", lines[0])
    if match and lines[0].startswith("Generated by"):
        return f"model sweep at commit {match.group(1)}{match.group(2) or ''}"
    return lines[0].split(";")[0]


def is_synthetic(path):
    return any("synthetic" in line.lower() for line in comment_lines(path))


def code_of(text, where):
    if text not in CODES + ("000",):
        raise DatasheetError(f"{where}: {text!r} is not a three-bit code")
    return text


def read_sweep(path):
    sweep = {}
    for line, row in read_csv(path, SWEEP_COLUMNS):
        where = f"{shown_path(path)}:{line}"
        key = (row["corner"], code_of(row["code"], where), parse_number(row["iload_ma"], where))
        efficiency = parse_number(row["efficiency_pct"], where)
        if not 0 < efficiency < 100:
            raise DatasheetError(f"{where}: efficiency {efficiency:g} % is outside 0 to 100 %")
        if key in sweep:
            raise DatasheetError(f"{where}: {key} appears twice")
        sweep[key] = efficiency
    for corner in SWEEP_CORNERS:
        for code in CODES:
            for load in LOADS_MA:
                if (corner, code, load) not in sweep:
                    raise DatasheetError(f"{shown_path(path)}: missing {corner}, code {code}, {load} mA")
    return sweep


def read_spot_checks(path):
    checks = []
    for line, row in read_csv(path, SPOT_COLUMNS):
        where = f"{shown_path(path)}:{line}"
        check = {"corner": row["corner"], "code": code_of(row["code"], where)}
        for column in SPOT_COLUMNS[2:]:
            check[column] = parse_number(row[column], where)
        if not math.isclose(check["error_pts"], check["model_pct"] - check["transistor_pct"], abs_tol=2e-3):
            raise DatasheetError(f"{where}: error_pts is not model_pct less transistor_pct")
        checks.append(check)
    return checks


def read_parameters(path, config):
    """Block-run figures at each corner, and at tt against Vin."""
    corners = {corner["name"]: corner for corner in config["corner"]}
    rows = []
    for line, row in read_csv(path, PARAMETER_COLUMNS):
        where = f"{shown_path(path)}:{line}"
        if row["corner"] not in corners:
            raise DatasheetError(f"{where}: {row['corner']!r} is not a corner of the configuration")
        figures = {"corner": row["corner"]}
        for column in PARAMETER_COLUMNS[1:]:
            figures[column] = parse_number(row[column], where)
        rows.append(figures)

    at_corner = {}
    for name, corner in corners.items():
        found = [row for row in rows if row["corner"] == name and math.isclose(row["vin_v"], corner["vdd"])]
        if len(found) != 1:
            raise DatasheetError(f"{shown_path(path)}: {len(found)} rows at {name}, {corner['vdd']:g} V, "
                                 "expected one")
        at_corner[name] = found[0]
    against_vin = sorted((row for row in rows if row["corner"] == "tt"), key=lambda row: row["vin_v"])
    if len(against_vin) < 3:
        raise DatasheetError(f"{shown_path(path)}: {len(against_vin)} rows at tt, expected three Vin points")
    return at_corner, against_vin


def best_codes(sweep):
    """Most efficient code at each load and sweep corner. A tie goes to the code with fewer segments."""
    table = {}
    for corner in SWEEP_CORNERS:
        for load in LOADS_MA:
            ranked = sorted(CODES, key=lambda code: (-sweep[(corner, code, load)], code.count("1"), code))
            table[(corner, load)] = ranked[0]
    return table


# Bench facts

def bench_parameters(path):
    """The .param assignments of a deck, as text."""
    need_file(path)
    found = {}
    with open(path) as handle:
        for line in handle:
            if line.lower().startswith(".param"):
                for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[6:]):
                    found[name] = value
    return found


def operating_facts(config):
    buck = bench_parameters(os.path.join(ROOT, "benches", "buck.sp"))
    facts = read_filter()
    for name in ("period", "vout_target"):
        if name not in buck:
            raise DatasheetError(f"benches/buck.sp: no .param {name}")
        facts[name] = parse_spice_number(buck[name], f"benches/buck.sp: {name}")

    stage_circuit = need_file(os.path.join(ROOT, "benches", "stage_circuit.inc"))
    with open(stage_circuit) as handle:
        match = re.search(r"^ibias\s+avin\s+ibias\s+(\S+)", handle.read(), re.MULTILINE)
    if not match:
        raise DatasheetError("benches/stage_circuit.inc: no ibias source")
    facts["ibias"] = parse_spice_number(match.group(1), "benches/stage_circuit.inc: ibias")

    corners = config["corner"]
    try:
        facts["vin"] = (min(c["vdd"] for c in corners), max(c["vdd"] for c in corners))
        facts["vlogic"] = (min(c["params"]["vlogic"] for c in corners), max(c["params"]["vlogic"] for c in corners))
        facts["temp"] = (min(c["temp"] for c in corners), max(c["temp"] for c in corners))
    except KeyError as error:
        raise DatasheetError(f"a corner has no {error.args[0]}") from None
    return facts


def stage_ports(path):
    need_file(path)
    with open(path) as handle:
        match = re.search(r"^\.subckt\s+vasseg_stage\s+(.+)$", handle.read(), re.MULTILINE)
    if not match:
        raise DatasheetError(f"{shown_path(path)}: no .subckt vasseg_stage line")
    ports = match.group(1).split()
    missing = [port for port in ports if port not in PINS]
    if missing or len(ports) != len(PINS):
        raise DatasheetError(f"{shown_path(path)}: ports {ports} differ from the pin descriptions {list(PINS)}")
    return ports


# Plots

def plot_setup():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    matplotlib.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3,
                                "savefig.dpi": FIGURE_DPI, "path.simplify": False})
    return pyplot


def save(pyplot, figure, path):
    # Without Software metadata the file is a function of the drawing alone
    figure.savefig(path, dpi=FIGURE_DPI, metadata={"Software": None})
    pyplot.close(figure)


def footer(figure, lines, width):
    wrapped = [part for line in lines for part in textwrap.wrap(line, width)]
    figure.text(0.01, 0.01, "\n".join(wrapped), fontsize=7, ha="left", va="bottom", color="#444444")
    return len(wrapped)


def load_axis(axes):
    axes.set_xscale("log")
    axes.set_xticks(LOADS_MA, [f"{load:g}" for load in LOADS_MA])
    axes.minorticks_off()
    axes.set_xlabel("Load (mA)")


def plot_efficiency_tt(pyplot, path, sweep, checks, corner_name, labels):
    figure, axes = pyplot.subplots(figsize=(6.4, 4.4))
    for colour, code in zip(CODE_COLOURS, CODES):
        axes.plot(LOADS_MA, [sweep[("tt", code, load)] for load in LOADS_MA], "-", color=colour,
                  label=f"code {code}")
        spots = [check for check in checks if check["corner"] == "tt" and check["code"] == code]
        if spots:
            axes.plot([check["iload_ma"] for check in spots], [check["transistor_pct"] for check in spots],
                      "o", color=colour, markerfacecolor="none", markersize=7)
    axes.plot([], [], "o", color="black", markerfacecolor="none", label="transistor spot check")
    load_axis(axes)
    axes.set_ylabel("Efficiency (%)")
    axes.set_title(f"Efficiency against load at {corner_name}")
    axes.legend(fontsize=7, loc="lower right", ncol=2)
    lines = footer(figure, labels, 120)
    figure.subplots_adjust(left=0.1, right=0.98, top=0.93, bottom=0.12 + 0.03 * lines)
    save(pyplot, figure, path)


def plot_efficiency_corners(pyplot, path, sweep, corner_names, labels):
    figure, axes = pyplot.subplots(figsize=(6.4, 4.4))
    for colour, label, pick in (("#d62728", "code 111", lambda corner, load: "111"),
                                ("#1f77b4", "best code", None)):
        for corner in SWEEP_CORNERS:
            if pick is None:
                efficiency = [max(sweep[(corner, code, load)] for code in CODES) for load in LOADS_MA]
            else:
                efficiency = [sweep[(corner, "111", load)] for load in LOADS_MA]
            axes.plot(LOADS_MA, efficiency, CORNER_STYLES[corner], color=colour,
                      label=f"{label}, {corner_names[corner]}")
    load_axis(axes)
    axes.set_ylabel("Efficiency (%)")
    axes.set_title("Corner spread at code 111 and at the best code of each load")
    axes.legend(fontsize=7, loc="lower right")
    lines = footer(figure, labels, 120)
    figure.subplots_adjust(left=0.1, right=0.98, top=0.93, bottom=0.12 + 0.03 * lines)
    save(pyplot, figure, path)


def plot_gate_charge(pyplot, path, against_vin, corner_name, labels):
    figure, axes = pyplot.subplots(figsize=(5.6, 3.6))
    vin = [row["vin_v"] for row in against_vin]
    for colour, code in zip(CODE_COLOURS, GATE_CODES):
        axes.plot(vin, [row[f"q_{code}_pc"] for row in against_vin], "o-", color=colour, label=f"code {code}")
    axes.set_xlabel("Vin (V)")
    axes.set_ylabel("Charge from avin a period (pC)")
    axes.set_title(f"Gate charge against Vin at {corner_name}")
    axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5))
    lines = footer(figure, labels, 105)
    figure.subplots_adjust(left=0.13, right=0.8, top=0.91, bottom=0.15 + 0.035 * lines)
    save(pyplot, figure, path)


# Datasheet text

def limit_text(spec, stretch=True):
    lower, upper = spec.get("min"), spec.get("max")
    if lower is not None and upper is not None:
        text = f"{number(lower)} to {number(upper)}"
    elif lower is not None:
        text = f"at least {number(lower)}"
    else:
        text = f"at most {number(upper)}"
    return text + (" (stretch)" if stretch and spec.get("stretch") else "")


def places_text(spec, corners):
    names = spec.get("corners", corners)
    text = "every corner" if list(names) == list(corners) else " and ".join(
        [", ".join(names[:-1]), names[-1]] if len(names) > 1 else names)
    if spec.get("samples"):
        text += f", {spec['samples']} mismatch samples each"
    return text


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def status_text(entry):
    status = entry["status"]
    return status + (" (stretch)" if entry["spec"].get("stretch") and status in ("met", "missed") else "")


def recovery_text(facts, by_name, run):
    """The hand bound on the body diodes' reverse-recovery loss at 100 mA."""
    rises = [row_figures(by_name[name])[2] for name in ("dead_time_rise", "dead_time_rise_mismatch")
             if name in by_name and by_name[name]["values"]]
    if not rises:
        raise DatasheetError("values.csv: no dead_time_rise figure for the recovery bound")
    longest_ns = max(rises)
    load = 0.1
    charge_nc = load * longest_ns
    vin = facts["vin"][1]
    loss_mw = charge_nc * 1e-9 * vin / facts["period"] * 1e3
    delivered_mw = load * facts["vout_target"] * 1e3
    return ("The kit's junction diodes store no charge, so no figure here carries the reverse-recovery loss "
            "of the NMOS body diodes. A simple bound: the charge that recovers as sw rises can't exceed "
            "what the body diode carried in the dead time before it, which is at most the load current for "
            f"the longest rise dead time. At 100 mA and {number(longest_ns)} ns ({run}) that is "
            f"{charge_nc:.2f} nC, which at {vin:g} V costs at most {loss_mw:.1f} mW, "
            f"{100 * loss_mw / delivered_mw:.1f} % of the {delivered_mw:g} mW delivered. The bound takes no "
            "recombination into account, so the real loss is smaller. A capacitance-only extraction also "
            "leaves the metal resistance inside each unit out of every on-resistance figure.")


def write_datasheet(context):
    run = context["run"]
    config = context["config"]
    corners = [corner["name"] for corner in config["corner"]]
    corner_by_name = {corner["name"]: corner for corner in config["corner"]}
    facts = context["facts"]
    rows = context["rows"]
    label = context["core_label"]
    model_label = context["model_label"]
    parameters_label = context["parameters_label"]
    spot_label = context["spot_label"]
    by_name = {entry["spec"]["name"]: entry for entry in rows}

    def corner_text(name):
        corner = corner_by_name[name]
        return f"{name} ({corner['vdd']:g} V, {corner['temp']:g} C)"

    out = []
    out.append("# Vasseg power stage datasheet")
    out.append("")
    out.append(f"Generated by `{context['command']}`, where SIGNOFF is the sign-off folder of "
               f"{context['run']} (build/signoff in its clone). Do not edit it by hand, because the "
               "next run overwrites it.")
    if context["synthetic"]:
        out.append("")
        out.append("**These figures come from synthetic test inputs, not from a run of the design.**")
    out.append("")

    # Design
    out.append("## The block")
    out.append("")
    out.append(f"Vasseg is the power stage of an integrated {1e-6 / facts['period']:g} MHz buck converter in "
               f"SKY130, fed from one Li-ion cell. Its PMOS and NMOS switches are each split into seven "
               "identical unit segments, grouped 1, 2 and 4 by a 3-bit code, so that at light load the "
               "stage switches only the gate charge that the load needs. Every device is a 5 V "
               "`g5v0d10v5` transistor, and pwm and the code come in at the logic supply vddl.")
    out.append("")
    out.append("| Pin | Kind | Function |")
    out.append("|---|---|---|")
    for port in context["ports"]:
        kind, text = PINS[port]
        out.append(f"| `{port}` | {kind} | {text} |")
    out.append("")
    out.append(f"The pins are those of `vasseg_stage` in `cells/vasseg_stage.spice`. The benches sink "
               f"{facts['ibias'] * 1e6:g} uA from avin into ibias.")
    out.append("")

    # Operating conditions
    out.append("## Operating conditions")
    out.append("")
    out.append(table(["Condition", "Range", "Unit"], [
        ["Vin at pvin and avin", f"{facts['vin'][0]:g} to {facts['vin'][1]:g}", "V"],
        ["Logic supply vddl", f"{facts['vlogic'][0]:g} to {facts['vlogic'][1]:g}", "V"],
        ["Temperature", f"{facts['temp'][0]:g} to {facts['temp'][1]:g}", "C"],
        ["Switching frequency", f"{1e-6 / facts['period']:g}", "MHz"],
        ["Output voltage", f"{facts['vout_target']:g}", "V"],
        ["Load current", f"{LOADS_MA[0]} to {LOADS_MA[-1]}", "mA"],
        ["Bias current into ibias", f"{facts['ibias'] * 1e6:g}", "uA"],
    ]))
    out.append("")
    out.append(f"The filter is lumped: {facts['inductance'] * 1e6:g} uH with {facts['dcr'] * 1e3:g} mohm, "
               f"and {facts['capacitance'] * 1e6:g} uF with {facts['esr'] * 1e3:g} mohm ESR "
               "(`benches/filter.inc`), into a resistive load. The corners are")
    out.append("")
    out.append(table(["Corner", "Process", "Vin (V)", "vddl (V)", "Temperature (C)"], [
        [corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['params']['vlogic']:g}",
         f"{corner['temp']:g}"] for corner in config["corner"]]))
    out.append("")

    # Electrical characteristics
    out.append("## Electrical characteristics")
    out.append("")
    out.append(f"Every row below comes from sign-off ({run}), on the {label}. Min and max are "
               "taken over every corner and mismatch sample that the row runs, and the dead-time rows "
               "hold both the shortest and the longest unit at each. Typ is the median at tt, and a row "
               "that does not run at tt has none.")
    out.append("")
    characteristic_rows = []
    for entry in rows:
        spec = entry["spec"]
        least, typical, greatest = row_figures(entry)
        source = label if entry["values"] else "-"
        if entry["values"] and spec["figure"].split(".")[0] == "model":
            source = f"model, against the {label}"
        characteristic_rows.append([spec["about"], places_text(spec, corners), number(least), number(typical),
                                    number(greatest), spec["unit"], limit_text(spec), status_text(entry),
                                    source])
    out.append(table(["Parameter", "Where", "Min", "Typ", "Max", "Unit", "Limit", "Status", "From"],
                     characteristic_rows))
    out.append("")
    out.append("The leakage row holds with the zero-cross latch clear, as it is after a pwm pulse, because its "
               "bench reads the currents with pwm low after such a pulse and with vout open. While the latch "
               "is set, the anti-ring switch joins sw to vout.")
    out.append("")
    out.append(recovery_text(facts, by_name, run))
    out.append("")

    # Efficiency against load
    sweep = context["sweep"]
    best = context["best"]
    out.append("## Efficiency against load")
    out.append("")
    out.append(f"The lines come from the real-number model ({model_label}). The markers are transistor buck "
               f"runs on the {label} at the same points ({spot_label}).")
    out.append("")
    out.append(f"![Efficiency against load at tt]({context['plots']['tt']})")
    out.append("")
    out.append(f"![Corner spread of the efficiency]({context['plots']['corners']})")
    out.append("")
    out.append("An automatic segment selection would use the table below, which gives the most efficient code "
               "at each load and its efficiency, from the model "
               f"({model_label}).")
    out.append("")
    best_rows = []
    for load in LOADS_MA:
        cells = [f"{load:g}"]
        for corner in SWEEP_CORNERS:
            code = best[(corner, load)]
            cells.append(f"{code} ({sweep[(corner, code, load)]:.2f} %)")
        best_rows.append(cells)
    out.append(table(["Load (mA)"] + [corner_text(corner) for corner in SWEEP_CORNERS], best_rows))
    out.append("")

    checks = context["checks"]
    agreement = by_name.get("model_agreement")
    limit = agreement["spec"]["max"] if agreement else None
    out.append(f"The model is checked against the transistors at these points ({spot_label}). The error is "
               "the model less the transistors.")
    out.append("")
    out.append(table(["Corner", "Code", "Load (mA)", "Model (%)", "Transistors (%)", "Error (points)"], [
        [check["corner"], check["code"], f"{check['iload_ma']:g}", f"{check['model_pct']:.2f}",
         f"{check['transistor_pct']:.2f}", f"{check['error_pts']:+.2f}"] for check in checks]))
    out.append("")
    worst = max(checks, key=lambda check: abs(check["error_pts"]))
    sentence = (f"The largest error is {worst['error_pts']:+.2f} points, at code {worst['code']} and "
                f"{worst['iload_ma']:g} mA")
    if limit is not None:
        sentence += f", against the {number(limit)} points that the specification allows at 100 mA and code 111"
    out.append(sentence + ".")
    out.append("")

    # Dead time and on-resistance
    at_corner = context["at_corner"]
    out.append("## Dead time and on-resistance over the corners")
    out.append("")
    out.append(f"The block runs are on the {label} ({parameters_label}). The stage bench columns are the "
               f"longest unit of the deadtime bench at code 111 and 100 mA, from sign-off ({run}).")
    out.append("")
    dead_rows = []
    for name in corners:
        parameters = at_corner[name]
        stage = {}
        for row_name in ("dead_time_rise", "dead_time_fall"):
            stage[row_name] = max(value for where, value in by_name[row_name]["values"] if where == name)
        dead_rows.append([corner_text(name), number(parameters["dead_rise_ns"]), number(stage["dead_time_rise"]),
                          number(parameters["dead_fall_ns"]), number(stage["dead_time_fall"])])
    out.append(table(["Corner", "Before sw rises, block run (ns)", "Before sw rises, stage bench (ns)",
                      "Before sw falls, block run (ns)", "Before sw falls, stage bench (ns)"], dead_rows))
    out.append("")
    resistance_rows = []
    for name in corners:
        parameters = at_corner[name]
        resistance_rows.append([corner_text(name)]
                               + [number(parameters[f"rp_{code}_ohm"]) for code in RESISTANCE_CODES]
                               + [number(parameters[f"rn_{code}_ohm"]) for code in RESISTANCE_CODES]
                               + [number(parameters["rp_unit_ohm"]), number(parameters["rn_unit_ohm"]),
                                  number(parameters["rp_route_ohm"]), number(parameters["rn_route_ohm"])])
    out.append(table(["Corner"] + [f"Rp {code}" for code in RESISTANCE_CODES]
                     + [f"Rn {code}" for code in RESISTANCE_CODES]
                     + ["Rp a unit, fit", "Rn a unit, fit", "Routing p, fit", "Routing n, fit"], resistance_rows))
    out.append("")
    ron = by_name["ron_total"]
    out.append(f"All resistances are in ohm. The last four columns are the model's fit of the four codes to one "
               "routing resistance in series with a unit's resistance shared among the enabled units. Note that "
               "a capacitance-only extraction holds no wire resistance, so the drawn wiring inside each unit "
               "is in none of these figures. The sign-off row is "
               f"Rp + Rn at code 111, {number(row_figures(ron)[2])} ohm at "
               f"{' and '.join(ron['spec'].get('corners', corners))} ({run}).")
    out.append("")

    # Gate charge
    against_vin = context["against_vin"]
    out.append("## Gate charge against Vin")
    out.append("")
    out.append("The charge is what avin delivers in one period, at tt and 27 C, from block runs on the "
               f"{label} ({parameters_label}). At every code, code 000 included, 100 mA is drawn from sw by "
               "a constant sink in place of the filter. At code 000 every segment is off and the sink holds "
               "sw on the NMOS body diodes for the whole period, so that column holds more than the bias "
               "current over one period and the charge of the shifters, the generator, the supervisor and "
               "the phase lines. In a buck with the filter, the inductor's current dies out at code 000 and "
               "sw no longer sits below ground, so code 000 draws less there than here.")
    out.append("")
    gate_rows = []
    for row in against_vin:
        power = row["q_111_pc"] * 1e-12 * row["vin_v"] / facts["period"] * 1e3
        gate_rows.append([f"{row['vin_v']:g}"] + [number(row[f"q_{code}_pc"]) for code in GATE_CODES]
                         + [number(row["q_unit_pc"]), f"{power:.2f}"])
    out.append(table(["Vin (V)"] + [f"Code {code} (pC)" for code in GATE_CODES]
                     + ["A unit, fit (pC)", "Avin power at code 111 (mW)"], gate_rows))
    out.append("")
    out.append(f"![Gate charge against Vin]({context['plots']['gate']})")
    out.append("")
    gate_row = by_name["gate_charge_ratio"]
    out.append(f"The sign-off row on the 1:2:4 ratio gives {number(row_figures(gate_row)[2])} % at tt against at "
               f"most {number(gate_row['spec']['max'])} % ({run}). Its bench takes codes 000, 001, 010 and 100 "
               "with the same sink.")
    out.append("")

    # Power-up
    out.append("## Power-up")
    out.append("")
    out.append("pvin and avin ramp in 10 us with vddl at 0, then vddl ramps in 50 us, with pwm low and code "
               "111. The figure is the largest drive of any power gate from its off rail, taken over the "
               "whole window until vddl is valid for the PMOS gates and until the supervisor's ok asserts "
               "for the NMOS gates. Once ok asserts, pwm low turns the NMOS side on, unless the zero-cross "
               "latch came up set, which holds every NMOS off and joins sw to vout until the first pwm pulse "
               f"clears it. Every figure comes from sign-off ({run}), on the {label}.")
    out.append("")
    nominal = by_name["powerup"]
    mismatch = by_name["powerup_mismatch"]
    powerup_rows = []
    for name in corners:
        value = [v for where, v in nominal["values"] if where == name]
        spread = [v for where, v in mismatch["values"] if corner_of(where) == name]
        powerup_rows.append([corner_text(name), number(max(value)) if value else "not run",
                             f"{number(min(spread))} to {number(max(spread))}" if spread else "not run"])
    out.append(table(["Corner", "Gate drive (V)",
                      f"With {mismatch['spec']['samples']} mismatch samples (V)"], powerup_rows))
    out.append("")
    out.append(f"The limit is {limit_text(nominal['spec'], False)} {nominal['spec']['unit']}.")
    out.append("")

    # Layout
    blocks = context["blocks"]
    out.append("## Layout")
    out.append("")
    out.append("The stage places one extracted unit seven times, so the 1:2:4 ratio comes from placement "
               "alone.")
    out.append("")
    out.append(f"![vasseg_unit layout]({context['plots']['layout']})")
    out.append("")
    out.append(table(["Block", "Area (um^2)", "DRC", "LVS", "Its own configuration"], [
        [f"`{cell}`", number(blocks[cell]["area"]), blocks[cell]["drc"], blocks[cell]["lvs"],
         f"SIGNOFF {blocks[cell]['verdict']}"] for cell in DRAWN_BLOCKS]))
    out.append("")
    out.append(f"The areas and checks come from each block's own configuration in the same run ({run}).")
    out.append("")

    # Open rows
    out.append("## Rows not met, stretch rows, and what was not run")
    out.append("")
    out.append(f"The stage's configuration ended in SIGNOFF {context['verdict']} ({run}).")
    out.append("")
    for entry in rows:
        spec = entry["spec"]
        if entry["status"] == "missed":
            least, _, greatest = row_figures(entry)
            lowest = min(entry["values"], key=lambda item: item[1])
            below = "min" in spec and lowest[1] < spec["min"]
            worst_place = lowest if below or "max" not in spec else max(entry["values"], key=lambda item: item[1])
            out.append(f"- {spec['about']}: missed{' (a stretch row)' if spec.get('stretch') else ''}, "
                       f"{number(worst_place[1])} {spec['unit']} at {worst_place[0]} against "
                       f"{limit_text(spec, False)} {spec['unit']}, with {number(least)} to {number(greatest)} "
                       f"{spec['unit']} over {places_text(spec, corners)}.")
    for entry in rows:
        spec = entry["spec"]
        if spec.get("stretch") and entry["status"] == "met":
            out.append(f"- {spec['about']}: a stretch row, met, {number(row_figures(entry)[0])} to "
                       f"{number(row_figures(entry)[2])} {spec['unit']} against {limit_text(spec, False)} {spec['unit']}.")
    for entry in rows:
        if entry["status"] == "not measured":
            out.append(f"- {entry['spec']['about']}: not measured ({run}).")
        elif entry["status"] == "not in the run":
            out.append(f"- {entry['spec']['about']}: not run, because the configuration of {run} did not "
                       "hold this row yet.")
    for item in context["not_run"]:
        out.append(f"- Not run ({run}): {item}.")
    drc_notes = {}
    for cell in DRAWN_BLOCKS:
        for note in blocks[cell]["drc_notes"]:
            drc_notes.setdefault(note, []).append(f"`{cell}`")
    for note, cells in drc_notes.items():
        out.append(f"- DRC of {', '.join(cells)}: {note} ({run}).")
    out.append(f"- The efficiency sweep runs the model at {', '.join(SWEEP_CORNERS)} only, and the transistor "
               f"spot checks cover only the points of the table above.")
    out.append(f"- Each figure of the stage runs on the {context['core_label']}, with the wiring "
               "between blocks as estimated loads, and every extraction holds capacitance only.")
    out.append("")
    return "\n".join(out)


# Command

def command_text(args, signoff_folder):
    """The command that wrote the datasheet, with values.csv named inside its sign-off folder and
    every other path relative to the project's root."""
    def relative(path):
        return os.path.relpath(project_path(path), ROOT)

    parts = ["python3", "-m", "vasseg.datasheet", "--run", args.run]
    parts += ["--values", "SIGNOFF/" + os.path.relpath(project_path(args.values), signoff_folder)]
    for option in ("model_sweep", "model_parameters", "spot_checks", "config", "layout_plot", "out"):
        value = getattr(args, option)
        if value != DEFAULTS[option]:
            parts += [f"--{option.replace('_', '-')}", relative(value)]
    if args.blocks:
        parts += ["--blocks", relative(args.blocks)]
    if args.model_run:
        parts += ["--model-run", args.model_run]
    return " ".join(shlex.quote(part) for part in parts)


# A path from the file system root, as a word of its own or after an option's equals sign
ABSOLUTE_PATH = re.compile(r"(?:^|[\s`'\"(=])(/[A-Za-z0-9_.~-]+[^\s`'\")]*)")


def refuse_absolute_paths(text, where):
    """A committed datasheet must name no folder of the machine that wrote it."""
    found = ABSOLUTE_PATH.search(text)
    if found:
        raise DatasheetError(f"{where} would name the absolute path {found.group(1)}: "
                             "give paths inside the project or inside the run's sign-off folder")


def build(args):
    """Read and check every input, then write the plots and the datasheet, or nothing."""
    values_path = project_path(args.values)
    spec_folder = os.path.dirname(values_path)
    stage_folder = os.path.dirname(spec_folder)
    blocks_folder = project_path(args.blocks) if args.blocks else os.path.dirname(stage_folder)
    out_folder = project_path(args.out)
    inputs = [project_path(path) for path in (args.model_sweep, args.model_parameters, args.spot_checks)]
    for path in inputs + [values_path]:
        need_file(path)
    synthetic = any(is_synthetic(path) for path in inputs + [values_path])
    if synthetic and os.path.realpath(out_folder) == os.path.realpath(os.path.join(ROOT, "doc")):
        raise DatasheetError("synthetic inputs must not be written into doc/: give --out a scratch folder")
    if not os.path.isdir(out_folder):
        raise DatasheetError(f"{shown_path(out_folder)}: no such folder")

    # Inputs
    config = read_config(project_path(args.config))
    rows = read_signoff(values_path, config)
    read_status(os.path.join(spec_folder, "table.md"), rows)
    report = read_report(os.path.join(stage_folder, "report.json"))
    layout_plot = need_file(project_path(args.layout_plot))
    sweep = read_sweep(inputs[0])
    at_corner, against_vin = read_parameters(inputs[1], config)
    checks = read_spot_checks(inputs[2])
    label = core_label(config)
    model_label = args.model_run or generator_label(inputs[0])
    context = {
        "run": args.run,
        "command": command_text(args, os.path.dirname(stage_folder)),
        "synthetic": synthetic,
        "config": config,
        "facts": operating_facts(config),
        "ports": stage_ports(os.path.join(ROOT, "cells", "vasseg_stage.spice")),
        "rows": rows,
        "core_label": label,
        "verdict": report.get("verdict", "unknown"),
        "not_run": [str(item) for item in report.get("not_run", [])],
        "blocks": block_facts(blocks_folder),
        "sweep": sweep,
        "best": best_codes(sweep),
        "checks": checks,
        "at_corner": at_corner,
        "against_vin": against_vin,
        "model_label": model_label,
        "parameters_label": args.model_run or generator_label(inputs[1]),
        "spot_label": args.model_run or generator_label(inputs[2]),
    }
    names = {"tt": "datasheet_efficiency_tt.png", "corners": "datasheet_efficiency_corners.png",
             "gate": "datasheet_gate_charge.png"}
    context["plots"] = dict(names, layout=os.path.relpath(layout_plot, out_folder))
    corner_by_name = {corner["name"]: corner for corner in config["corner"]}
    corner_names = {corner["name"]: f"{corner['name']} ({corner['vdd']:g} V, {corner['temp']:g} C)"
                    for corner in config["corner"]}
    text = write_datasheet(context)
    refuse_absolute_paths(text, "datasheet.md")
    for note in (model_label, context["spot_label"], context["parameters_label"], label):
        refuse_absolute_paths(note, "a plot's note")

    # Plots and text go to a scratch folder first, so that a failure leaves the old files whole
    pyplot = plot_setup()
    with tempfile.TemporaryDirectory(dir=out_folder, prefix=".datasheet-") as scratch:
        plot_efficiency_tt(pyplot, os.path.join(scratch, names["tt"]), sweep, checks, corner_names["tt"],
                           [f"Lines: model, {model_label}.",
                            f"Markers: transistor buck on the {label}, {context['spot_label']}."])
        plot_efficiency_corners(pyplot, os.path.join(scratch, names["corners"]), sweep, corner_names,
                                [f"Model, {model_label}."])
        plot_gate_charge(pyplot, os.path.join(scratch, names["gate"]), against_vin,
                         f"tt, {corner_by_name['tt']['temp']:g} C",
                         [f"Block runs on the {label}, {context['parameters_label']}."])
        with open(os.path.join(scratch, "datasheet.md"), "w") as handle:
            handle.write(text)
        for name in list(names.values()) + ["datasheet.md"]:
            os.replace(os.path.join(scratch, name), os.path.join(out_folder, name))
    return os.path.join(out_folder, "datasheet.md")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help='the run that made values.csv, such as "CI of commit 2d3db1d"')
    parser.add_argument("--values", default=DEFAULTS["values"], help="values.csv of the stage's sign-off run")
    parser.add_argument("--blocks",
                        help="folder of the drawn blocks' runs (default: the folder that holds the stage's run)")
    parser.add_argument("--model-sweep", default=DEFAULTS["model_sweep"])
    parser.add_argument("--model-parameters", default=DEFAULTS["model_parameters"])
    parser.add_argument("--spot-checks", default=DEFAULTS["spot_checks"])
    parser.add_argument("--model-run", help="the run that made the three model files (default: their first line)")
    parser.add_argument("--config", default=DEFAULTS["config"])
    parser.add_argument("--layout-plot", default=DEFAULTS["layout_plot"])
    parser.add_argument("--out", default=DEFAULTS["out"], help="folder for datasheet.md and its plots")
    args = parser.parse_args(argv)
    try:
        path = build(args)
    except MeasurementError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 2
    print(f"datasheet: wrote {shown_path(path)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
