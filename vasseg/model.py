"""Runs the real-number model of the stage (build/model/vasseg_model) at one operating point."""

import argparse
import math
import os
import re
import subprocess
import sys

from vasseg.records import MeasurementError, read_values

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
EXECUTABLE = os.path.join(ROOT, "build", "model", "vasseg_model")

# The model holds at most this many switch-node charge points (MAX_POINTS in the model)
MAX_POINTS = 64

FIXED_KEYS = (
    "vin", "vlogic", "period", "inductance", "dcr", "capacitance", "esr",
    "rp_route", "rp_unit", "rn_route", "rn_unit",
    "q_base", "q_unit", "q_logic_base", "q_logic_unit", "i_bias", "i_logic",
    "dead_rise", "dead_fall", "edge_p", "edge_n",
    "diode_current", "vf_p", "vf_n", "diode_slope_p", "diode_slope_n", "sw_points",
)
UNIT_CHARGE_KEYS = ("q_unit", "q_logic_unit")
POSITIVE_KEYS = ("vin", "vlogic", "period", "inductance", "capacitance", "rp_unit", "rn_unit",
                 "vf_p", "vf_n", "diode_slope_p", "diode_slope_n")

FIGURES = ("efficiency_pct", "vout_mean_v", "vout_error_pct", "storage_pct", "duty_pct",
           "e_in_nj", "e_load_nj", "loss_conduction_mw", "loss_diode_mw", "loss_switching_mw",
           "loss_gate_mw", "loss_bias_mw")

# The same notation as the model accepts: no nan, inf, underscores or hexadecimal
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
FIGURE_LINE = re.compile(r"([a-z_0-9]+) = (\S+)")


def parameter_keys(points):
    return (list(FIXED_KEYS) + [f"sw_voltage_{k}" for k in range(points)]
            + [f"sw_charge_{k}" for k in range(points)])


def parse_value(text, where):
    if not NUMBER.fullmatch(text):
        raise MeasurementError(f"{where}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: {text!r} is not finite")
    return value


def check_parameters(values, where):
    """The faults that the model itself refuses, so that a file we write always runs."""
    missing = [key for key in FIXED_KEYS if key not in values]
    if missing:
        raise MeasurementError(f"{where}: missing {', '.join(missing)}")
    points = values["sw_points"]
    if points != math.floor(points) or points < 3:
        raise MeasurementError(f"{where}: sw_points = {points:g} must be a whole number of at least 3")
    if points > MAX_POINTS:
        raise MeasurementError(f"{where}: sw_points = {points:g} is more than the model holds ({MAX_POINTS})")
    points = int(points)
    keys = parameter_keys(points)
    missing = [key for key in keys if key not in values]
    if missing:
        raise MeasurementError(f"{where}: missing {', '.join(missing)}")
    unknown = [key for key in values if key not in keys]
    if unknown:
        raise MeasurementError(f"{where}: unknown key {', '.join(unknown)}")
    for key in keys:
        if not isinstance(values[key], (int, float)) or not math.isfinite(values[key]):
            raise MeasurementError(f"{where}: {key} = {values[key]!r} is not a finite number")

    for key in FIXED_KEYS:
        if key in POSITIVE_KEYS and not values[key] > 0:
            raise MeasurementError(f"{where}: {key} = {values[key]:g} must be positive")
        if key not in POSITIVE_KEYS and key not in UNIT_CHARGE_KEYS and values[key] < 0:
            raise MeasurementError(f"{where}: {key} = {values[key]:g} must not be negative")
    for base, unit, supply in (("q_base", "q_unit", "avin"), ("q_logic_base", "q_logic_unit", "vddl")):
        for units in range(8):
            if values[base] + units * values[unit] < 0:
                raise MeasurementError(f"{where}: {supply} charge at {units} units is negative")
    if (values["dead_rise"] + values["dead_fall"] + 2 * (values["edge_p"] + values["edge_n"])
            >= values["period"]):
        raise MeasurementError(f"{where}: the dead times and edges leave no on-time in the period")
    if values["sw_charge_0"] != 0:
        raise MeasurementError(f"{where}: sw_charge_0 = {values['sw_charge_0']:g} must be 0")
    for k in range(1, points):
        if not values[f"sw_voltage_{k}"] > values[f"sw_voltage_{k - 1}"]:
            raise MeasurementError(f"{where}: sw_voltage_{k} does not increase")
        if not values[f"sw_charge_{k}"] > values[f"sw_charge_{k - 1}"]:
            raise MeasurementError(f"{where}: sw_charge_{k} does not increase")


def read_parameters(path):
    values = read_values(path, (), parse_value)
    check_parameters(values, path)
    return values


def write_parameters(path, values):
    check_parameters(values, path)
    lines = []
    for key in parameter_keys(int(values["sw_points"])):
        value = values[key]
        lines.append(f"{key} = {int(value)}" if key == "sw_points" else f"{key} = {float(value)!r}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def code_number(code):
    """'001' to '111' as the model's +code, bit 0 being group 1."""
    if not isinstance(code, str) or not re.fullmatch(r"[01]{3}", code) or code == "000":
        raise MeasurementError(f"code {code!r} must be a three-digit binary string from 001 to 111")
    return int(code, 2)


def parse_figures(text):
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE_LINE.fullmatch(line.strip())
        if not match:
            raise MeasurementError(f"model output line {number}: unparsed {line.strip()!r}")
        name, value = match.groups()
        if name in figures:
            raise MeasurementError(f"model output line {number}: {name} is repeated")
        figures[name] = parse_value(value, f"model output line {number}")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise MeasurementError(f"model output: missing {', '.join(missing)}")
    return figures


def run(parameter_path, code, iload, vout=1.8, settle=None):
    """The model's figures at one code, load current (A) and output voltage (V)."""
    if not os.path.isfile(EXECUTABLE):
        raise MeasurementError(f"{EXECUTABLE}: no such file (make model builds it)")
    command = [EXECUTABLE, "+verilator+quiet", f"+parameters={parameter_path}",
               f"+code={code_number(code)}", f"+iload={float(iload)!r}", f"+vout={float(vout)!r}"]
    if settle is not None:
        command.append(f"+settle={int(settle)}")
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        errors = [line for line in result.stderr.splitlines() if line.startswith("model: error:")]
        detail = errors[0] if errors else (result.stderr.strip() or result.stdout.strip())
        raise MeasurementError(f"model at code {code}, {iload:g} A failed ({result.returncode}): {detail}")
    return parse_figures(result.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="parameter file")
    parser.add_argument("--code", required=True, help="three-digit code, 001 to 111")
    parser.add_argument("--iload", type=float, required=True, help="load current (A)")
    parser.add_argument("--vout", type=float, default=1.8, help="output voltage (V)")
    parser.add_argument("--settle", type=int, help="periods from the lossless start instead of the trim")
    args = parser.parse_args(argv)
    try:
        figures = run(args.parameters, args.code, args.iload, args.vout, args.settle)
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
