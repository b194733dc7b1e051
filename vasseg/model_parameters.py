"""Parameters of the stage's real-number model, measured on the transistor-level stage."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

from vasseg.deadtime import THRESHOLD, crossing
from vasseg.lightload import PERIOD, ROOT, header_lines
from vasseg.model import check_parameters, write_parameters
from vasseg.records import MeasurementError, parse_number, read_table, read_values, run_folder

UNITS = 7
RESISTANCE_CODES = ("001", "010", "100", "111")
CHARGE_CODES = ("000", "001", "010", "100", "111")
LOAD_CURRENT = 0.1
DIODE_CURRENT = 0.1
VOUT_TARGET = 1.8
SW_POINTS = 19
WORKERS = 6
FILTER_KEYS = ("inductance", "dcr", "capacitance", "esr")
PARAMETER_FILE = "model.params"

# Static runs use one long period, so that pwm is high for its first 100 ns only
HOLD_PERIOD = 4e-6
HOLD_DUTY = 0.025
RON_PERIOD = 3e-6

STAGE = os.path.join(ROOT, "cells", "vasseg_stage.spice")
ALL_UNITS = tuple(range(1, UNITS + 1))
SWEEP_KEYS = ("t_up_start", "t_up_stop", "t_down_start", "t_down_stop")
RON_KEYS = ("vin", "vsw_high", "vsw_low", "current")
DIODE_KEYS = ("current_small", "current_large", "vf_n_small", "vf_n_large",
              "vf_p_small", "vf_p_large")

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*",
                          re.IGNORECASE)
LOG_FAILURE = re.compile(r"^\s*error\b|aborted|timestep too small", re.IGNORECASE)


def gate_columns(units):
    return tuple(f"gp{k}" for k in units) + tuple(f"gn{k}" for k in units)


def deadtime_columns(units=ALL_UNITS):
    return ("time", "vpvin") + gate_columns(units)


def sweep_columns(units=ALL_UNITS):
    return ("time", "vsw", "isw", "vpvin") + gate_columns(units)


def stage_units(path=STAGE):
    """Numbers of the unit instances xunitN in the stage netlist."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path) as handle:
        units = sorted(int(number) for number in
                       re.findall(r"^\s*xunit(\d+)\s.*\bvasseg_unit\s*$", handle.read(),
                                  re.IGNORECASE | re.MULTILINE))
    if not units:
        raise MeasurementError(f"{path}: no vasseg_unit instance")
    return tuple(units)


def units_of(code):
    return int(code, 2)


def ron_current(code):
    return LOAD_CURRENT * units_of(code) / UNITS


# SPICE numbers and the filter

def parse_spice_number(text, where):
    """A SPICE number with an optional scale suffix and unit letters, such as 4.7u or 5mohm."""
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise MeasurementError(f"{where}: {text!r} is not a SPICE number")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def read_filter(path=os.path.join(ROOT, "benches", "filter.inc")):
    """Inductance, dcr, capacitance and esr from the .param lines of the filter deck."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    assignments = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split(None, 1)
            if not words or words[0].lower() != ".param" or len(words) < 2:
                continue
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", words[1]):
                if name in assignments:
                    raise MeasurementError(f"{path}:{number}: {name} is given twice")
                assignments[name] = (value, f"{path}:{number}")
    missing = [key for key in FILTER_KEYS if key not in assignments]
    if missing:
        raise MeasurementError(f"{path}: no .param value for {', '.join(missing)}")
    values = {key: parse_spice_number(*assignments[key]) for key in FILTER_KEYS}
    for key, value in values.items():
        if value <= 0:
            raise MeasurementError(f"{path}: {key} = {value:g} is not positive")
    return values


# Fits

def fit_resistance(resistances):
    """Least-squares route + unit/n over {n: R}; the residual is the worst |R/fit - 1| in percent."""
    if len(resistances) < 3:
        raise MeasurementError(f"{len(resistances)} on-resistance points, at least 3 are needed")
    n = np.array(sorted(resistances), dtype=float)
    r = np.array([resistances[k] for k in sorted(resistances)])
    if np.any(n <= 0):
        raise MeasurementError("on-resistance taken at a code with no unit enabled")
    if np.any(r <= 0):
        raise MeasurementError("an on-resistance is not positive")
    design = np.column_stack([np.ones_like(n), 1 / n])
    (route, unit), *_ = np.linalg.lstsq(design, r, rcond=None)
    if unit <= 0:
        raise MeasurementError(f"fitted unit resistance {unit:g} ohm is not positive")
    fitted = route + unit / n
    if np.any(fitted <= 0):
        raise MeasurementError("the fitted on-resistance is not positive at every code")
    residual = 100 * float(np.max(np.abs(r / fitted - 1)))
    return float(route), float(unit), residual


def fit_charge(charges):
    """Least-squares base + n*unit over {n: q}; the residual is the worst error in percent of n*unit."""
    if len(charges) < 3 or 0 not in charges:
        raise MeasurementError("the charge fit needs code 000 and at least two other codes")
    n = np.array(sorted(charges), dtype=float)
    q = np.array([charges[k] for k in sorted(charges)])
    design = np.column_stack([np.ones_like(n), n])
    (base, unit), *_ = np.linalg.lstsq(design, q, rcond=None)
    if unit <= 0:
        raise MeasurementError(f"fitted unit charge {unit:g} C is not positive: "
                               "no unit switched, or the current sign is wrong")

    # Code 000 has no group charge to compare with, so it is left out of the residual
    groups = n > 0
    errors = np.abs(q[groups] - (base + unit * n[groups])) / (unit * n[groups])
    return float(base), float(unit), 100 * float(np.max(errors))


# Switch-node charge

def ramp_charge(time, current, voltage, t_from, t_to, levels):
    """Charge into sw from t_from up to the time at which the ramp passes each level."""
    # Samples within a hair of either end repeat the end points, which are added exactly
    margin = 1e-9 * (t_to - t_from)
    inside = (time > t_from + margin) & (time < t_to - margin)
    t = np.concatenate([[t_from], time[inside], [t_to]])
    i = np.interp(t, time, current)
    v = np.interp(t, time, voltage)
    steps = np.diff(v)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasurementError(f"sw does not ramp monotonically between {t_from:g} and {t_to:g} s")
    charge = np.concatenate([[0.0], np.cumsum(np.diff(t) * (i[1:] + i[:-1]) / 2)])
    if v[-1] < v[0]:
        v, charge = v[::-1], charge[::-1]
    if levels[0] < v[0] - 1e-6 or levels[-1] > v[-1] + 1e-6:
        raise MeasurementError(f"sw ramps from {v[0]:.4f} to {v[-1]:.4f} V, "
                               f"not over {levels[0]:.4f} to {levels[-1]:.4f} V")
    return np.interp(levels, v, charge)


def end_capacitance(voltages, charges):
    """Small-signal C at the first voltage, from a cubic fit of the charge over the first points."""
    dv = voltages - voltages[0]
    design = np.column_stack([dv, dv ** 2, dv ** 3])
    (slope, *_), *_ = np.linalg.lstsq(design, charges - charges[0], rcond=None)
    return float(slope)


def sweep_charge(table, meta, vin, points=SW_POINTS, units=ALL_UNITS):
    """Charge table of sw from 0 V to vin, and the small-signal C at both ends.

    The charge is half the difference of the rising and falling ramps, which cancels the
    leakage when both ramps run at the same rate.
    """
    for name in SWEEP_KEYS:
        if name not in meta:
            raise MeasurementError(f"sweep: missing {name}")
    up = (meta["t_up_start"], meta["t_up_stop"])
    down = (meta["t_down_start"], meta["t_down_stop"])
    if not (up[0] < up[1] <= down[0] < down[1]):
        raise MeasurementError("sweep: the ramp times are out of order")
    if abs((up[1] - up[0]) - (down[1] - down[0])) > 1e-3 * (up[1] - up[0]):
        raise MeasurementError("sweep: the two ramps do not take the same time")
    time = table["time"]
    if time[0] > up[0] or time[-1] < down[1]:
        raise MeasurementError("sweep: the run does not cover both ramps")

    # Gates must stay off
    sweep = (time >= up[0]) & (time <= down[1])
    drive_n = max(float(np.max(table[f"gn{k}"][sweep])) for k in units)
    drive_p = max(float(np.max(table["vpvin"][sweep] - table[f"gp{k}"][sweep])) for k in units)
    if max(drive_n, drive_p) >= THRESHOLD:
        raise MeasurementError(f"sweep: a power gate reached {max(drive_n, drive_p):.3f} V of drive, "
                               "so the drivers did not hold it off")

    if points < 3:
        raise MeasurementError(f"sweep: {points} points, at least 3 are needed")
    fine = np.linspace(0, vin, 8 * (points - 1) + 1)
    rising = ramp_charge(time, table["isw"], table["vsw"], up[0], up[1], fine)
    falling = ramp_charge(time, table["isw"], table["vsw"], down[0], down[1], fine)
    charge = (rising + (falling - falling[0])) / 2
    charge = charge - charge[0]
    if np.any(np.diff(charge) <= 0):
        raise MeasurementError("sweep: the sw charge does not grow with the voltage")

    voltages = np.linspace(0, vin, points)
    charges = np.interp(voltages, fine, charge)
    end = max(3, len(fine) // 10)
    c_low = end_capacitance(fine[:end], charge[:end])
    c_high = end_capacitance(fine[::-1][:end], charge[::-1][:end])
    return voltages, charges, c_low, c_high


# Gate timing

def gate_timing(table, t_start, t_stop, units=ALL_UNITS):
    """Mean dead times and mean gate edges over the units, in s."""
    if not t_start < t_stop:
        raise MeasurementError(f"window start {t_start:g} s is not before its stop {t_stop:g} s")
    time = table["time"]
    vin = float(np.mean(table["vpvin"][(time >= t_start) & (time <= t_stop)]))
    full = 0.9 * vin

    def cross(name, level, direction, start=t_start, stop=t_stop):
        return crossing(time, table[name], level, direction, start, stop, name)

    rise, fall, edge_p, edge_n = [], [], [], []
    for k in units:
        gp, gn = f"gp{k}", f"gn{k}"
        nmos_off = cross(gn, THRESHOLD, "fall")
        nmos_on = cross(gn, THRESHOLD, "rise")
        pmos_on = cross(gp, vin - THRESHOLD, "fall")
        pmos_off = cross(gp, vin - THRESHOLD, "rise")
        rise.append(pmos_on - nmos_off)
        fall.append(nmos_on - pmos_off)

        # Each edge runs between the 0.5 V crossing and a gate drive of 90 % of vin
        edge_n.append(nmos_off - cross(gn, full, "fall", stop=nmos_off))
        edge_n.append(cross(gn, full, "rise", start=nmos_on) - nmos_on)
        edge_p.append(cross(gp, vin - full, "fall", start=pmos_on) - pmos_on)
        edge_p.append(pmos_off - cross(gp, vin - full, "rise", stop=pmos_off))

    for name, values in (("dead time before sw rises", rise), ("dead time before sw falls", fall)):
        if min(values) <= 0:
            raise MeasurementError(f"{name} is {min(values) * 1e9:.3f} ns in a unit: "
                                   "the gates overlap")
    return {"dead_rise": float(np.mean(rise)), "dead_fall": float(np.mean(fall)),
            "edge_p": float(np.mean(edge_p)), "edge_n": float(np.mean(edge_n))}


# Body diodes

def diode_drops(values, diode_current):
    """Drops at diode_current and their slopes per e-fold of current, NMOS and PMOS."""
    small, large = values["current_small"], values["current_large"]
    if not 0 < small < large:
        raise MeasurementError(f"diode currents {small:g} and {large:g} A must be positive "
                               "and increasing")
    if abs(large / diode_current - 1) > 1e-4:
        raise MeasurementError(f"the diode drops were taken at {large:g} A, "
                               f"not at {diode_current:g} A")
    result = {}
    for side in ("p", "n"):
        vf_small, vf_large = values[f"vf_{side}_small"], values[f"vf_{side}_large"]
        if min(vf_small, vf_large) <= 0:
            raise MeasurementError(f"the {side.upper()}MOS diode drop is not positive: "
                                   "the current did not flow through the body diode")
        slope = (vf_large - vf_small) / math.log(large / small)
        if slope <= 0:
            raise MeasurementError(f"the {side.upper()}MOS diode drop does not grow with "
                                   "the current")
        result[f"vf_{side}"] = vf_large
        result[f"diode_slope_{side}"] = slope
    return result


# Decks and runs

@dataclass
class Run:
    name: str
    body: str
    code: str
    parameters: dict
    filter: bool = False
    cpu_s: float = 0.0
    wall_s: float = 0.0
    error: str = ""


def runs(diode_current=DIODE_CURRENT):
    hold = {"period": HOLD_PERIOD, "duty": HOLD_DUTY}
    switching = {"period": PERIOD, "duty": 0.5, "iload": LOAD_CURRENT}
    plan = [Run(f"charge_{code}", "gatecharge", code, dict(switching)) for code in CHARGE_CODES]

    # Each enabled unit carries a seventh of 100 mA, so that every unit sits at the drain
    # voltage of code 111 at 100 mA. With 100 mA at every code the fit missed by 4.4 % at tt,
    # because the channel's resistance grows with its drain voltage.
    plan += [Run(f"ron_{code}", "ron", code,
                 {"period": RON_PERIOD, "duty": 0.5, "iload": ron_current(code)})
             for code in RESISTANCE_CODES]
    plan.append(Run("deadtime", "deadtime", "111",
                    dict(switching, vout_target=VOUT_TARGET, il0="{iload}", vc0="{vout_target}"),
                    filter=True))
    plan.append(Run("static", "static", "000", dict(hold)))
    plan.append(Run("sweep", "sweep", "000", dict(hold)))
    plan.append(Run("diode", "diode", "000", dict(hold, diode_current=diode_current)))
    return plan


def write_deck(folder, run, units=ALL_UNITS):
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(ROOT, ".spiceinit"), folder)
    bits = " ".join(f"code{k}={run.code[2 - k]}" for k in range(3))
    values = " ".join(f"{key}={value:.10g}" if isinstance(value, float) else f"{key}={value}"
                      for key, value in run.parameters.items())
    lines = [f"Vasseg model parameters, {run.name} at code {run.code}"]
    lines += header_lines()
    lines += [
        f".include {ROOT}/cells/vasseg_stage.spice",
        f".param {bits}",
        f".param {values}",
        f".include {ROOT}/benches/stage_circuit.inc",
    ]
    if run.filter:
        lines.append(f".include {ROOT}/benches/filter.inc")
    lines += [".control", f"set units = ( {' '.join(str(k) for k in units)} )", ".endc"]
    lines += [f".include {ROOT}/benches/model_{run.body}.inc", ".end"]
    with open(os.path.join(folder, f"model_{run.body}.sp"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def log_failure(path):
    """First line of an ngspice log that shows a failed simulation or measure."""
    with open(path, errors="replace") as handle:
        for line in handle:
            if LOG_FAILURE.search(line):
                return line.strip()
    return ""


def simulate(folder, run):
    """One single-thread ngspice process; fills in its CPU time and any failure."""
    log_path = os.path.join(folder, "run.log")
    started = time.monotonic()
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", f"model_{run.body}.sp"], cwd=folder,
                                   stdout=log, stderr=subprocess.STDOUT)
        # wait4 gives this child's own CPU time, which the total and longest runs are reported from
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    run.wall_s = time.monotonic() - started
    run.cpu_s = usage.ru_utime + usage.ru_stime
    if process.returncode != 0:
        run.error = f"ngspice exit {process.returncode}"
    else:
        run.error = log_failure(log_path)
    return run


def run_all(base, plan, jobs=WORKERS, units=ALL_UNITS):
    folders = {run.name: (os.path.join(base, run.name), run.body) for run in plan}
    for run in plan:
        write_deck(folders[run.name][0], run, units)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(lambda run: simulate(folders[run.name][0], run), plan))
    failed = [f"{run.name}: {run.error}, see {folders[run.name][0]}/run.log"
              for run in plan if run.error]
    if failed:
        raise MeasurementError("; ".join(failed))
    return folders


# Measurement of the finished runs

@dataclass
class Extraction:
    parameters: dict
    figures: dict = field(default_factory=dict)


def conditions():
    """Vin and vlogic as signoff gives them, or the typical values of a run by hand."""
    vin = parse_number(os.environ.get("SIGNOFF_VDD", "3.6"), "SIGNOFF_VDD")
    vlogic = parse_number(os.environ.get("SIGNOFF_VLOGIC", "1.8"), "SIGNOFF_VLOGIC")
    return vin, vlogic


def measure(folders, vin, vlogic, filter_values, diode_current=DIODE_CURRENT, units=ALL_UNITS):
    """Parameters and printed figures from the run folders."""
    def path(name, suffix):
        folder, body = folders[name]
        return os.path.join(folder, f"model_{body}.{suffix}")

    parameters = {"vin": vin, "vlogic": vlogic, "period": PERIOD}
    parameters.update(filter_values)
    figures = {}

    # On-resistance
    rp, rn = {}, {}
    for code in RESISTANCE_CODES:
        values = read_values(path(f"ron_{code}", "meta"), RON_KEYS)
        if abs(values["vin"] - vin) > 1e-3:
            raise MeasurementError(f"ron_{code}: pvin is {values['vin']:.4f} V, "
                                   f"the corner's vin is {vin:.4f} V")
        current = values["current"]
        if abs(current / ron_current(code) - 1) > 1e-4:
            raise MeasurementError(f"ron_{code}: drawn {current:g} A, not {ron_current(code):g} A")
        rp[units_of(code)] = (values["vin"] - values["vsw_high"]) / current
        rn[units_of(code)] = -values["vsw_low"] / current
        figures[f"rp_{code}_ohm"] = rp[units_of(code)]
        figures[f"rn_{code}_ohm"] = rn[units_of(code)]
    for side, points in (("rp", rp), ("rn", rn)):
        route, unit, residual = fit_resistance(points)
        parameters[f"{side}_route"] = route
        parameters[f"{side}_unit"] = unit
        figures[f"{side}_route_ohm"] = route
        figures[f"{side}_unit_ohm"] = unit
        figures[f"fit_{side}_pct"] = residual

    # Static currents
    static = read_values(path("static", "meta"), ("i_avin", "i_vddl"))
    for name, key in (("i_bias", "i_avin"), ("i_logic", "i_vddl")):
        if static[key] <= 0:
            raise MeasurementError(f"static: {key} = {static[key]:g} A is not drawn from the supply")
        parameters[name] = static[key]
        figures[f"{name}_ua"] = static[key] * 1e6

    # Gate charge
    avin, vddl = {}, {}
    for code in CHARGE_CODES:
        values = read_values(path(f"charge_{code}", "meta"), ("q_avin", "q_vddl"))
        avin[units_of(code)] = values["q_avin"]
        vddl[units_of(code)] = values["q_vddl"]
        figures[f"q_{code}_pc"] = values["q_avin"] * 1e12
    base, unit, residual = fit_charge(avin)
    parameters["q_base"] = base - parameters["i_bias"] * PERIOD
    parameters["q_unit"] = unit
    figures["q_unit_pc"] = unit * 1e12
    figures["q_base_pc"] = parameters["q_base"] * 1e12
    figures["fit_q_pct"] = residual

    # Vddl feeds only the shifters' inputs and the bench's buffers, so its unit charge is small
    # and may even be negative, and no residual is judged on it.
    n = np.array(sorted(vddl), dtype=float)
    (logic_base, logic_unit), *_ = np.linalg.lstsq(np.column_stack([np.ones_like(n), n]),
                                                   np.array([vddl[k] for k in sorted(vddl)]),
                                                   rcond=None)
    parameters["q_logic_base"] = float(logic_base) - parameters["i_logic"] * PERIOD
    parameters["q_logic_unit"] = float(logic_unit)
    figures["q_logic_base_pc"] = parameters["q_logic_base"] * 1e12
    figures["q_logic_unit_pc"] = parameters["q_logic_unit"] * 1e12

    # Gate timing
    table = read_table(path("deadtime", "dat"), deadtime_columns(units))
    window = read_values(path("deadtime", "meta"), ("t_start", "t_stop"))
    timing = gate_timing(table, window["t_start"], window["t_stop"], units)
    parameters.update(timing)
    for key, value in timing.items():
        figures[f"{key}_ns"] = value * 1e9

    # Body diodes
    diodes = diode_drops(read_values(path("diode", "meta"), DIODE_KEYS), diode_current)
    parameters["diode_current"] = diode_current
    parameters.update(diodes)
    figures["vf_p_v"] = diodes["vf_p"]
    figures["vf_n_v"] = diodes["vf_n"]
    figures["diode_slope_p_mv"] = diodes["diode_slope_p"] * 1e3
    figures["diode_slope_n_mv"] = diodes["diode_slope_n"] * 1e3

    # Switch-node charge
    table = read_table(path("sweep", "dat"), sweep_columns(units))
    voltages, charges, c_low, c_high = sweep_charge(table, read_values(path("sweep", "meta"),
                                                                       SWEEP_KEYS), vin,
                                                    units=units)
    parameters["sw_points"] = len(voltages)
    for k, (voltage, charge) in enumerate(zip(voltages, charges)):
        parameters[f"sw_voltage_{k}"] = float(voltage)
        parameters[f"sw_charge_{k}"] = float(charge)
    parameters["sw_voltage_0"] = 0.0
    parameters["sw_charge_0"] = 0.0
    parameters[f"sw_voltage_{len(voltages) - 1}"] = vin
    figures["c_sw_0_pf"] = c_low * 1e12
    figures["c_sw_vin_pf"] = c_high * 1e12
    figures["q_sw_pc"] = charges[-1] * 1e12

    figures["unit_fit_pct"] = max(figures["fit_rp_pct"], figures["fit_rn_pct"],
                                  figures["fit_q_pct"])
    check_parameters(parameters, "extraction")
    return Extraction(parameters, figures)


def extract_all(folder, jobs=WORKERS, filter_path=None):
    vin, vlogic = conditions()
    filter_values = read_filter(filter_path) if filter_path else read_filter()
    plan = runs()

    # A stage short of a unit must still be measured, so that the fits show it
    units = stage_units()
    folders = run_all(folder, plan, jobs, units)
    extraction = measure(folders, vin, vlogic, filter_values, units=units)
    extraction.figures["units_probed"] = len(units)
    extraction.figures["cpu_sum_s"] = sum(run.cpu_s for run in plan)
    extraction.figures["cpu_longest_s"] = max(run.cpu_s for run in plan)
    with open(os.path.join(folder, "run_times.txt"), "w") as handle:
        for run in plan:
            handle.write(f"{run.name} cpu {run.cpu_s:.1f} s, wall {run.wall_s:.1f} s\n")
    write_parameters(os.path.join(folder, PARAMETER_FILE), extraction.parameters)
    return extraction


def extract(folder, jobs=WORKERS):
    """Runs every deck, measures and fits; writes model.params in folder and returns its parameters."""
    return extract_all(folder, jobs).parameters


def report(extraction):
    p = extraction.parameters
    lines = [f"{name} = {value:.5g}" for name, value in extraction.figures.items()]
    lines += [
        f"vin_v = {p['vin']:.4f}",
        f"vlogic_v = {p['vlogic']:.4f}",
        f"period_ns = {p['period'] * 1e9:.4f}",
        f"inductance_uh = {p['inductance'] * 1e6:.5g}",
        f"dcr_ohm = {p['dcr']:.5g}",
        f"capacitance_uf = {p['capacitance'] * 1e6:.5g}",
        f"esr_mohm = {p['esr'] * 1e3:.5g}",
        f"diode_current_ma = {p['diode_current'] * 1e3:.5g}",
        f"sw_points = {int(p['sw_points'])}",
    ]
    for k in range(int(p["sw_points"])):
        lines.append(f"sw_voltage_{k}_v = {p[f'sw_voltage_{k}']:.5g}")
        lines.append(f"sw_charge_{k}_pc = {p[f'sw_charge_{k}'] * 1e12:.5g}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="work folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--jobs", type=int, default=WORKERS, help="ngspice processes side by side")
    args = parser.parse_args(argv)
    if not (args.dir or os.environ.get("SIGNOFF_DIR")):
        parser.error("give --dir, or run under signoff, which sets SIGNOFF_DIR")
    try:
        extraction = extract_all(os.path.abspath(run_folder(args.dir)), args.jobs)
    except MeasurementError as error:
        print(f"model_parameters: {error}", file=sys.stderr)
        return 2
    print(report(extraction))
    return 0


if __name__ == "__main__":
    sys.exit(main())
