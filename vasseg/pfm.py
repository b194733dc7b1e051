"""PFM efficiency with diode emulation: single pulses, the period trimmed for 1.8 V out."""

import argparse
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from vasseg import efficiency
from vasseg.lightload import ROOT, header_lines
from vasseg.model_parameters import conditions, log_failure, read_filter
from vasseg.records import MeasurementError, read_table, run_folder

PEAK_CURRENT = 0.04
VOUT_TARGET = 1.8
SETTLE_PULSES = 2
TRIM_RUNS = 5

# The longest step, which the quiet gaps run at. At 1 mA and tt a 5 ns step moved the charge of
# a pulse by 1.3 % and the efficiency by 0.09 points against a 1 ns step, and 2 ns by 0.05 %
# and 0.003 points.
MAX_STEP = 2e-9

# A window whose capacitor takes more than this share of the load charge is trimmed again.
# It is a fifth of the efficiency measurement's 1 % stored-energy guard.
BALANCE_LIMIT_PCT = 0.2


@dataclass(frozen=True)
class Point:
    suffix: str
    code: str
    load: float
    pulses: int


# Pulses in the measured window. Every pulse starts from the same state, so a few are enough,
# and at 0.1 mA each period is about 40 us of gap that costs about a minute of simulation.
MAIN_POINT = Point("", "001", 1e-3, 4)
TYPICAL_POINTS = (
    Point("_0p1ma", "001", 1e-4, 2),
    Point("_2ma", "001", 2e-3, 4),
    Point("_5ma", "001", 5e-3, 6),
    Point("_10ma", "001", 10e-3, 8),
    Point("_1ma_111", "111", 1e-3, 4),
)


@dataclass
class Outcome:
    point: Point
    result: efficiency.Result
    period: float
    runs: int


def points_for(corner):
    return (MAIN_POINT,) + (TYPICAL_POINTS if corner == "tt" else ())


def on_time(vin, inductance, peak=PEAK_CURRENT, vout=VOUT_TARGET):
    """PMOS on-time that ramps the inductor from zero to the peak current."""
    if vin <= vout:
        raise MeasurementError(f"Vin {vin:g} V is not above Vout {vout:g} V")
    return peak * inductance / (vin - vout)


def period_estimate(vin, load, inductance, peak=PEAK_CURRENT, vout=VOUT_TARGET):
    """Lossless period at which one triangular pulse carries the load."""
    if load <= 0:
        raise MeasurementError(f"load {load:g} A is not positive")
    fall_time = peak * inductance / vout
    charge = 0.5 * peak * (on_time(vin, inductance, peak, vout) + fall_time)
    return charge / load


def pulse_window(period, count, settle=SETTLE_PULSES):
    """Window from one pulse's pwm edge to another's, after the settling pulses."""
    if period <= 0:
        raise MeasurementError(f"period {period:g} s is not positive")
    if settle < 1 or count < 1:
        raise MeasurementError(f"need a settling pulse and a measured pulse, got {settle} and {count}")
    t_start = settle * period
    return t_start, t_start + count * period


def charge_balance(table, t_start, t_stop, capacitance):
    """Charge drawn by the load over the window, and the part that came out of the capacitor."""
    cut = efficiency.window(table, t_start, t_stop)
    load_charge = efficiency.integral(cut["time"], cut["iout"])
    if load_charge <= 0:
        raise MeasurementError(f"load charge {load_charge:g} C is not positive")
    stored_charge = capacitance * (cut["vcap"][-1] - cut["vcap"][0])
    return load_charge, stored_charge


def next_period(pulses, load_charge, stored_charge, load):
    """Period at which the pulses' charge carries the load, and the window's imbalance in %."""
    if pulses < 1:
        raise MeasurementError(f"{pulses} pulses in the window")
    if load <= 0:
        raise MeasurementError(f"load {load:g} A is not positive")
    pulse_charge = (load_charge + stored_charge) / pulses
    if pulse_charge <= 0:
        raise MeasurementError(f"a pulse delivered {pulse_charge:g} C")
    return pulse_charge / load, 100 * stored_charge / load_charge


def write_deck(folder, point, period, pulse_on, t_end):
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(ROOT, ".spiceinit"), folder)
    bits = " ".join(f"code{k}={point.code[2 - k]}" for k in range(3))
    lines = [f"Vasseg PFM run at code {point.code}, {point.load * 1000:g} mA"]
    lines += header_lines()
    lines += [
        f".include {ROOT}/cells/vasseg_stage.spice",
        f".param {bits}",
        f".param iload={point.load:.6g} vout_target={VOUT_TARGET}",
        f".param period={period:.9g} duty={pulse_on / period:.9g} il0=0 vc0={{vout_target}}",
        f".include {ROOT}/benches/stage_circuit.inc",
        f".include {ROOT}/benches/filter.inc",
        ".ic v(sw)={vc0} v(xstage.dp)={vc0} v(xstage.dn)={vc0}",
        ".control",
        "set num_threads=1",
        "save v(pvin) v(avin) v(vddl) v(out) v(cap) i(vpvin) i(vavin) i(vvddl) i(vsense) i(l1)",
        # The first pulse starts at 0, as in benches/zcd_pulse.sp, so that phase_p clears the
        # zero-cross latch before the first NMOS interval.
        "alterparam dcm = 1",
        "reset",
        f"tran 0.5n {t_end:.9g} 0 {MAX_STEP:.9g} uic",
        "let vpvin = v(pvin)",
        "let ipvin = -i(vpvin)",
        "let vavin = v(avin)",
        "let iavin = -i(vavin)",
        "let vvddl = v(vddl)",
        "let ivddl = -i(vvddl)",
        "let vout = v(out)",
        "let iout = i(vsense)",
        "let il = i(l1)",
        "let vcap = v(cap)",
        "set wr_vecnames",
        "set wr_singlescale",
        "wrdata pfm.dat vpvin ipvin vavin iavin vvddl ivddl vout iout il vcap",
        ".endc",
        ".end",
    ]
    with open(os.path.join(folder, "pfm.sp"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def simulate(folder):
    log_path = os.path.join(folder, "run.log")
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", "pfm.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise MeasurementError(f"ngspice exit {status}, see {log_path}")
    failure = log_failure(log_path)
    if failure:
        raise MeasurementError(f"{failure!r} in {log_path}")


def write_meta(path, t_start, t_stop, filter_values):
    with open(path, "w") as handle:
        handle.write(f"t_start = {t_start:.12g}\n")
        handle.write(f"t_stop = {t_stop:.12g}\n")
        handle.write(f"inductance = {filter_values['inductance']:.12g}\n")
        handle.write(f"capacitance = {filter_values['capacitance']:.12g}\n")
        handle.write(f"vout_target = {VOUT_TARGET}\n")


def run_point(base, point, vin, filter_values):
    """Trims the period on whole runs and measures the first run whose window balances."""
    inductance = filter_values["inductance"]
    pulse_on = on_time(vin, inductance)
    period = period_estimate(vin, point.load, inductance)
    shortest = pulse_on + PEAK_CURRENT * inductance / VOUT_TARGET
    log = []
    for run in range(1, TRIM_RUNS + 1):
        if period <= shortest:
            raise MeasurementError(f"period {period * 1e9:.1f} ns is not longer than one pulse "
                                   f"({shortest * 1e9:.1f} ns), so the stage would not be in PFM")
        folder = os.path.join(base, f"run{run}")
        t_start, t_stop = pulse_window(period, point.pulses)
        write_deck(folder, point, period, pulse_on, t_stop + 2e-9)
        simulate(folder)

        data_path = os.path.join(folder, "pfm.dat")
        table = read_table(data_path, efficiency.COLUMNS)
        load_charge, stored_charge = charge_balance(table, t_start, t_stop,
                                                    filter_values["capacitance"])
        corrected, balance_pct = next_period(point.pulses, load_charge, stored_charge, point.load)
        log.append(f"run {run}: period {period * 1e9:.2f} ns, capacitor share {balance_pct:+.4f} %")
        if abs(balance_pct) <= BALANCE_LIMIT_PCT:
            meta_path = os.path.join(folder, "pfm.meta")
            write_meta(meta_path, t_start, t_stop, filter_values)
            with open(os.path.join(base, "trim.log"), "w") as handle:
                handle.write("\n".join(log) + "\n")
            return Outcome(point, efficiency.measure_files(data_path, meta_path), period, run)
        period = corrected
    raise MeasurementError(f"the charge did not balance in {TRIM_RUNS} runs: " + "; ".join(log))


def point_name(point):
    return f"code {point.code} at {point.load * 1000:g} mA"


def run_points(base, points, vin, filter_values, jobs):
    """Each point in its own folder, up to jobs of them side by side."""
    def attempt(point):
        folder = os.path.join(base, f"code_{point.code}_{point.load * 1e6:.0f}ua")
        try:
            return run_point(folder, point, vin, filter_values)
        except MeasurementError as error:
            return f"{point_name(point)}: {error}"

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        outcomes = list(pool.map(attempt, points))
    failed = [outcome for outcome in outcomes if isinstance(outcome, str)]
    return [outcome for outcome in outcomes if isinstance(outcome, Outcome)], failed


def report(outcome):
    suffix = outcome.point.suffix
    return "\n".join([
        f"efficiency{suffix}_pct = {outcome.result.efficiency_pct:.4f}",
        f"vout_error{suffix}_pct = {outcome.result.vout_error_pct:.4f}",
        f"storage{suffix}_pct = {outcome.result.storage_pct:.4f}",
        f"period{suffix}_ns = {outcome.period * 1e9:.2f}",
        f"trim_runs{suffix} = {outcome.runs}",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="work folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--jobs", type=int, default=0,
                        help="points run side by side (default: all of them)")
    args = parser.parse_args(argv)
    try:
        vin, _ = conditions()
        points = points_for(os.environ.get("SIGNOFF_CORNER", "tt"))
        outcomes, failed = run_points(run_folder(args.dir), points, vin, read_filter(),
                                      args.jobs or len(points))
    except MeasurementError as error:
        print(f"pfm: {error}", file=sys.stderr)
        return 2
    for outcome in outcomes:
        print(report(outcome))
    if failed:
        print("pfm: " + "; ".join(failed), file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
