"""Dead times between the power gates' 0.5 V gate-source crossings over the seven units."""

import argparse
import os
import sys

import numpy as np

from vasseg.records import MeasurementError, read_table, read_values, run_folder

UNITS = 7
COLUMNS = (("time", "vpvin", "phase_p", "phase_nb")
           + tuple(f"gp{k}" for k in range(1, UNITS + 1))
           + tuple(f"gn{k}" for k in range(1, UNITS + 1)))
THRESHOLD = 0.5


def crossing(time, values, level, direction, t_start, t_stop, name):
    """First time in the window at which values pass level in the given direction."""
    inside = np.flatnonzero((time >= t_start) & (time <= t_stop))
    if len(inside) < 2:
        raise MeasurementError(f"{name}: fewer than two samples in the window")
    t = time[inside]
    v = values[inside] - level
    if direction == "rise":
        found = np.flatnonzero((v[:-1] < 0) & (v[1:] >= 0))
    elif direction == "fall":
        found = np.flatnonzero((v[:-1] > 0) & (v[1:] <= 0))
    else:
        raise ValueError(direction)
    if len(found) == 0:
        raise MeasurementError(f"{name} does not {direction} through {level:.3f} V "
                               f"between {t_start:g} and {t_stop:g} s")
    i = found[0]
    return t[i] + (t[i + 1] - t[i]) * (0 - v[i]) / (v[i + 1] - v[i])


def dead_times(table, t_start, t_stop):
    """Shortest and longest dead time before each switch-node edge, and the generator's gaps, in s."""
    if not t_start < t_stop:
        raise MeasurementError(f"window start {t_start:g} s is not before its stop {t_stop:g} s")
    time = table["time"]
    vin = float(np.mean(table["vpvin"][(time >= t_start) & (time <= t_stop)]))

    def each(prefix, level, direction):
        return [crossing(time, table[f"{prefix}{k}"], level, direction, t_start, t_stop,
                         f"{prefix}{k}") for k in range(1, UNITS + 1)]

    nmos_off = each("gn", THRESHOLD, "fall")
    pmos_on = each("gp", vin - THRESHOLD, "fall")
    pmos_off = each("gp", vin - THRESHOLD, "rise")
    nmos_on = each("gn", THRESHOLD, "rise")

    def phase(name, direction):
        return crossing(time, table[name], vin / 2, direction, t_start, t_stop, name)

    return {
        "rise_shortest": min(pmos_on) - max(nmos_off),
        "rise_longest": max(pmos_on) - min(nmos_off),
        "fall_shortest": min(nmos_on) - max(pmos_off),
        "fall_longest": max(nmos_on) - min(pmos_off),
        "gap_rise": phase("phase_p", "rise") - phase("phase_nb", "rise"),
        "gap_fall": phase("phase_nb", "fall") - phase("phase_p", "fall"),
    }


def report(times):
    ns = {name: value * 1e9 for name, value in times.items()}
    # Each limit is judged at both ends, so the figure is printed twice
    return "\n".join([
        f"rise_ns = {ns['rise_shortest']:.4f}",
        f"rise_ns = {ns['rise_longest']:.4f}",
        f"fall_ns = {ns['fall_shortest']:.4f}",
        f"fall_ns = {ns['fall_longest']:.4f}",
        f"rise_shortest_ns = {ns['rise_shortest']:.4f}",
        f"rise_longest_ns = {ns['rise_longest']:.4f}",
        f"fall_shortest_ns = {ns['fall_shortest']:.4f}",
        f"fall_longest_ns = {ns['fall_longest']:.4f}",
        f"gap_rise_ns = {ns['gap_rise']:.4f}",
        f"gap_fall_ns = {ns['gap_fall']:.4f}",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="run folder holding deadtime.dat and deadtime.meta "
                                      "(default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = run_folder(args.dir)
    try:
        table = read_table(os.path.join(folder, "deadtime.dat"), COLUMNS)
        meta = read_values(os.path.join(folder, "deadtime.meta"), ("t_start", "t_stop"))
        times = dead_times(table, meta["t_start"], meta["t_stop"])
    except MeasurementError as error:
        print(f"deadtime: {error}", file=sys.stderr)
        return 2
    print(report(times))
    return 0


if __name__ == "__main__":
    sys.exit(main())
