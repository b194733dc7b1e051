"""Efficiency of the buck bench from its waveforms, over a window of whole periods."""

import argparse
import os
import sys
from dataclasses import dataclass

import numpy as np

from vasseg.records import MeasurementError, read_table, read_values, run_folder

# Columns that the buck deck writes with wrdata. Supply currents are positive when drawn.
COLUMNS = ("time", "vpvin", "ipvin", "vavin", "iavin", "vvddl", "ivddl",
           "vout", "iout", "il", "vcap")
META_KEYS = ("t_start", "t_stop", "inductance", "capacitance", "vout_target")

# The window is not in steady state when the stored energy moves by more than this.
STORAGE_LIMIT_PCT = 1.0


@dataclass
class Result:
    efficiency_pct: float
    vout_error_pct: float
    storage_pct: float
    e_in: float
    e_load: float
    delta_e_inductor: float
    delta_e_capacitor: float
    vout_mean: float


def window(table, t_start, t_stop):
    """Columns cut to [t_start, t_stop], with the two edges interpolated in."""
    time = table["time"]
    if not t_start < t_stop:
        raise MeasurementError(f"window start {t_start:g} s is not before its stop {t_stop:g} s")
    if t_start < time[0] or t_stop > time[-1]:
        raise MeasurementError(
            f"window {t_start:g} to {t_stop:g} s is not inside the waveform, "
            f"which covers {time[0]:g} to {time[-1]:g} s")

    inside = (time > t_start) & (time < t_stop)
    cut = {}
    for name, column in table.items():
        edges = np.interp([t_start, t_stop], time, column)
        cut[name] = np.concatenate(([edges[0]], column[inside], [edges[1]]))
    return cut


def integral(time, values):
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time)))


def measure(table, meta):
    cut = window(table, meta["t_start"], meta["t_stop"])
    time = cut["time"]

    # Energy in and out
    e_in = (integral(time, cut["vpvin"] * cut["ipvin"])
            + integral(time, cut["vavin"] * cut["iavin"])
            + integral(time, cut["vvddl"] * cut["ivddl"]))
    e_load = integral(time, cut["vout"] * cut["iout"])
    if e_in <= 0:
        raise MeasurementError(f"input energy {e_in:g} J is not positive: check the supply current signs")
    if e_load <= 0:
        raise MeasurementError(f"load energy {e_load:g} J is not positive: check the load current sign")

    # Stored energy change
    inductance = meta["inductance"]
    capacitance = meta["capacitance"]
    delta_e_inductor = 0.5 * inductance * (cut["il"][-1] ** 2 - cut["il"][0] ** 2)
    delta_e_capacitor = 0.5 * capacitance * (cut["vcap"][-1] ** 2 - cut["vcap"][0] ** 2)
    storage_pct = 100 * abs(delta_e_inductor + delta_e_capacitor) / e_load

    efficiency_pct = 100 * (e_load + delta_e_inductor + delta_e_capacitor) / e_in
    if not 0 < efficiency_pct <= 100:
        raise MeasurementError(f"efficiency {efficiency_pct:.3f} % is outside 0 to 100 %")

    vout_mean = integral(time, cut["vout"]) / (time[-1] - time[0])
    target = meta["vout_target"]
    vout_error_pct = 100 * abs(vout_mean - target) / target

    return Result(efficiency_pct, vout_error_pct, storage_pct, e_in, e_load,
                  delta_e_inductor, delta_e_capacitor, vout_mean)


def measure_files(data_path, meta_path):
    result = measure(read_table(data_path, COLUMNS), read_values(meta_path, META_KEYS))
    if result.storage_pct > STORAGE_LIMIT_PCT:
        raise MeasurementError(
            f"stored energy moved by {result.storage_pct:.2f} % of the load energy "
            f"(limit {STORAGE_LIMIT_PCT} %), so the window was not in steady state")
    return result


def report(result, prefix=""):
    return "\n".join([
        f"{prefix}efficiency_pct = {result.efficiency_pct:.4f}",
        f"{prefix}vout_error_pct = {result.vout_error_pct:.4f}",
        f"{prefix}storage_pct = {result.storage_pct:.4f}",
        f"{prefix}vout_mean_v = {result.vout_mean:.5f}",
        f"{prefix}e_in_nj = {result.e_in * 1e9:.3f}",
        f"{prefix}e_load_nj = {result.e_load * 1e9:.3f}",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="run folder holding NAME.dat and NAME.meta (default: $SIGNOFF_DIR)")
    parser.add_argument("--name", default="buck")
    args = parser.parse_args(argv)

    folder = run_folder(args.dir)
    data_path = os.path.join(folder, args.name + ".dat")
    meta_path = os.path.join(folder, args.name + ".meta")
    try:
        result = measure_files(data_path, meta_path)
    except MeasurementError as error:
        print(f"efficiency: {error}", file=sys.stderr)
        return 2
    print(report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
