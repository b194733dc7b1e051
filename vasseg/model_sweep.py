"""Model efficiency from 1 to 100 mA for the seven codes, on block runs of the extracted core."""

import argparse
import concurrent.futures
import csv
import glob
import os
import subprocess
import sys
import tomllib

from vasseg import model
from vasseg.datasheet import core_label
from vasseg.records import MeasurementError, parse_number

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/vasseg.toml"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
SWEEP_CORNERS = ("tt", "ss_hot", "ff_hot")
CODES = tuple(format(number, "03b") for number in range(1, 8))
LOADS_MA = (1, 2, 5, 10, 20, 50, 100)
VIN_POINTS = (2.7, 4.2)

# Transistor spot checks at tt: codes 001 and 111 at 1, 10 and 100 mA
SPOT_CODES = (1, 7)
SPOT_LOADS = (0.001, 0.01, 0.1)

SWEEP_COLUMNS = ("corner", "code", "iload_ma", "efficiency_pct", "vout_v", "duty_pct",
                 "loss_conduction_mw", "loss_diode_mw", "loss_switching_mw", "loss_gate_mw", "loss_bias_mw")
SPOT_COLUMNS = ("corner", "code", "iload_ma", "model_pct", "transistor_pct", "error_pts")


def signoff_sim(bench, corners, at, out, jobs):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "-j", str(jobs), "--out", out]
    for name, values in at.items():
        command += ["--at", f"{name}={','.join(str(value) for value in values)}"]
    log = out + ".log"
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasurementError(f"{' '.join(command)} exited {result.returncode}, see {log}")


def printed_figures(path):
    """The 'name = number' lines of a command bench's log."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    figures = {}
    with open(path) as handle:
        for line in handle:
            name, equals, value = line.partition(" = ")
            if equals and name.strip().isidentifier():
                figures[name.strip()] = parse_number(value.strip(), path)
    if not figures:
        raise MeasurementError(f"{path}: no figures printed")
    return figures


def sim_folder(out, bench, point):
    folder = os.path.join(out, "spec", bench, point)
    if not os.path.isdir(folder):
        raise MeasurementError(f"{folder}: no run folder (see {out}.log)")
    return folder


def extract_parameters(base, jobs):
    """Block runs at every corner, and at the two Vin ends at tt. Returns {(corner, vin): folder}."""
    corner_out = os.path.join(base, "parameters")
    vin_out = os.path.join(base, "parameters_vin")
    signoff_sim("model_parameters", CORNERS, {}, corner_out, jobs)
    signoff_sim("model_parameters", ["tt"], {"vdd": VIN_POINTS}, vin_out, jobs)
    folders = {(corner, None): sim_folder(corner_out, "model_parameters", corner) for corner in CORNERS}
    for vin in VIN_POINTS:
        folders[("tt", vin)] = sim_folder(vin_out, "model_parameters", f"tt_vdd_{vin}")
    return folders


def parameter_file(folder):
    found = glob.glob(os.path.join(folder, "**", "model.params"), recursive=True)
    if len(found) != 1:
        raise MeasurementError(f"{folder}: expected one model.params, found {len(found)}")
    return found[0]


def sweep(parameter_paths, workers):
    """Model runs at every code and load of each sweep corner."""
    points = [(corner, code, load) for corner in SWEEP_CORNERS for code in CODES for load in LOADS_MA]
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(lambda point: model.run(parameter_paths[point[0]], point[1], point[2] / 1000),
                                points))
    rows = []
    for (corner, code, load), figures in zip(points, results):
        row = {"corner": corner, "code": code, "iload_ma": load,
               "vout_v": figures["vout_mean_v"]}
        for column in SWEEP_COLUMNS[3:]:
            if column != "vout_v":
                row[column] = figures[column]
        rows.append(row)
    return rows


def spot_checks(base, parameter_path, jobs):
    out = os.path.join(base, "spot")
    signoff_sim("buck_point", ["tt"], {"code": SPOT_CODES, "iload": SPOT_LOADS}, out, jobs)
    rows = []
    for number in SPOT_CODES:
        for load in SPOT_LOADS:
            folder = sim_folder(out, "buck_point", f"tt_code_{float(number)}_iload_{load}")
            transistor = printed_figures(os.path.join(folder, "command.log"))["efficiency_pct"]
            code = format(number, "03b")
            predicted = model.run(parameter_path, code, load)["efficiency_pct"]
            rows.append({"corner": "tt", "code": code, "iload_ma": load * 1000, "model_pct": predicted,
                         "transistor_pct": transistor, "error_pts": predicted - transistor})
    return rows


# Files that the sweep's figures depend on; the documents it writes are not among them
SOURCES = ("cells", "benches", "layout", "model", "vasseg", "signoff", "Makefile")


def source_line():
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    commit = git("rev-parse", "--short", "HEAD") or "an unknown commit"
    changed = git("status", "--porcelain", "--untracked-files=no", "--", *SOURCES)
    state = " with local changes to its sources" if changed else ""
    return f"# Generated by python3 -m vasseg.model_sweep (make model-sweep) at commit {commit}{state}; do not edit"


def write_csv(path, columns, rows, note, source):
    with open(path, "w", newline="") as handle:
        handle.write(source + "\n")
        handle.write(f"# {note}\n")
        writer = csv.DictWriter(handle, columns, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.5g}" if isinstance(value, float) else value
                             for key, value in row.items()})


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.path.join(ROOT, "build", "model_sweep"))
    parser.add_argument("--doc", default=os.path.join(ROOT, "doc"))
    parser.add_argument("--jobs", type=int, default=3, help="signoff runs side by side")
    parser.add_argument("--workers", type=int, default=4, help="model runs side by side")
    args = parser.parse_args(argv)
    os.makedirs(args.dir, exist_ok=True)
    source = source_line()
    with open(os.path.join(ROOT, "signoff", "vasseg.limits.toml"), "rb") as handle:
        temperatures = {corner["name"]: corner["temp"] for corner in tomllib.load(handle)["corner"]}
    with open(os.path.join(ROOT, CONFIG), "rb") as handle:
        core = core_label(tomllib.load(handle))

    try:
        # Block runs and their parameters
        folders = extract_parameters(args.dir, args.jobs)
        parameter_rows = []
        for (corner, vin), folder in folders.items():
            values = model.read_parameters(parameter_file(folder))
            row = {"corner": corner, "vin_v": values["vin"], "temp_c": temperatures[corner]}
            figures = printed_figures(os.path.join(folder, "command.log"))
            row.update({name: value for name, value in figures.items()
                        if not name.startswith(("sw_voltage_", "sw_charge_", "cpu_"))})
            parameter_rows.append(row)
        columns = ["corner", "vin_v", "temp_c"] + sorted(
            {key for row in parameter_rows for key in row} - {"corner", "vin_v", "temp_c"})
        write_csv(os.path.join(args.doc, "model_parameters.csv"), columns, parameter_rows,
                  f"Transistor block runs of the model bench on the {core}", source)

        # Model sweep
        paths = {corner: parameter_file(folders[(corner, None)]) for corner in SWEEP_CORNERS}
        write_csv(os.path.join(args.doc, "model_sweep.csv"), SWEEP_COLUMNS, sweep(paths, args.workers),
                  "Real-number model on the parameters of model_parameters.csv at each corner", source)

        # Transistor spot checks at tt
        spot_rows = spot_checks(args.dir, paths["tt"], args.jobs)
        write_csv(os.path.join(args.doc, "spot_checks.csv"), SPOT_COLUMNS, spot_rows,
                  f"Model against the transistor buck ({core}) at tt", source)
    except MeasurementError as error:
        print(f"model sweep: {error}", file=sys.stderr)
        return 2

    for row in spot_rows:
        print(f"spot check {row['code']} at {row['iload_ma']:g} mA: model {row['model_pct']:.2f} %, "
              f"transistors {row['transistor_pct']:.2f} %, error {row['error_pts']:+.2f} points")
    return 0


if __name__ == "__main__":
    sys.exit(main())
