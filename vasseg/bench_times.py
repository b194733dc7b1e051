"""Run time of each bench in a sign-off run, from the time stamps of its run folders."""

import argparse
import os
import re
import sys

from vasseg.records import MeasurementError

DECK_COMMAND = "run.log.cmd"
BENCH_COMMAND = "command.log.cmd"
PROCESS_LOG = "run.log"
PROCESS_TIMES = "run_times.txt"
PROCESS_TIME_LINE = re.compile(r"^(\S+) cpu ([0-9.]+) s, wall ([0-9.]+) s$")


def newest_file(folder, recursive=True):
    """Modification time of the newest file in folder."""
    if recursive:
        stamps = [os.path.getmtime(os.path.join(root, name))
                  for root, _, names in os.walk(folder) for name in names]
    else:
        stamps = [os.path.getmtime(os.path.join(folder, name)) for name in os.listdir(folder)
                  if os.path.isfile(os.path.join(folder, name))]
    if not stamps:
        raise MeasurementError(f"{folder} holds no file")
    return max(stamps)


def read_process_times(path):
    """Wall seconds of each run that a command bench timed itself, by its folder's name."""
    times = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            match = PROCESS_TIME_LINE.match(line.strip())
            if not match:
                raise MeasurementError(f"{path}:{number}: expected 'NAME cpu S s, wall S s', "
                                       f"got {line.strip()!r}")
            times[match.group(1)] = float(match.group(3))
    if not times:
        raise MeasurementError(f"{path}: no run listed")
    return times


def is_process_folder(folder, names):
    return PROCESS_LOG in names and any(name.endswith(".sp") for name in names)


def process_seconds(run_folder):
    """Seconds of each ngspice process that a command bench ran below run_folder.

    Each process runs in a folder of its own that holds its deck and run.log. It counts from the
    deck's time stamp to the newest file in that folder. A pool writes every deck before the
    first process starts, so where a run_times.txt beside the folders names a run, its wall
    time is taken instead.
    """
    timed = {}
    for root, _, names in os.walk(run_folder):
        if PROCESS_TIMES in names:
            for name, seconds in read_process_times(os.path.join(root, PROCESS_TIMES)).items():
                timed[os.path.join(root, name)] = seconds

    seconds = []
    for root, _, names in os.walk(run_folder):
        if root == run_folder or not is_process_folder(root, names):
            continue
        if root in timed:
            seconds.append(timed.pop(root))
            continue
        start = max(os.path.getmtime(os.path.join(root, name))
                    for name in names if name.endswith(".sp"))
        seconds.append(newest_file(root, recursive=False) - start)
    if timed:
        raise MeasurementError(f"{run_folder}: {PROCESS_TIMES} names runs without a folder: "
                               + ", ".join(sorted(os.path.basename(path) for path in timed)))
    if not seconds:
        raise MeasurementError(f"{run_folder}: a command bench's run holds no ngspice run folder")
    return seconds


def run_seconds(run_folder):
    """Seconds of the run, and the seconds of each ngspice process that it ran."""
    for name in (DECK_COMMAND, BENCH_COMMAND):
        path = os.path.join(run_folder, name)
        if os.path.exists(path):
            start = os.path.getmtime(path)
            break
    else:
        raise MeasurementError(f"{run_folder} has no command file")
    seconds = newest_file(run_folder) - start

    # A deck is one process, a command bench as many as it started
    if name == DECK_COMMAND:
        return seconds, [seconds]
    return seconds, process_seconds(run_folder)


def bench_times(spec_folder):
    """Rows of bench, runs, processes, run seconds, process seconds and longest run seconds."""
    if not os.path.isdir(spec_folder):
        raise MeasurementError(f"{spec_folder}: no such folder")
    rows = []
    for bench in sorted(os.listdir(spec_folder)):
        path = os.path.join(spec_folder, bench)
        if not os.path.isdir(path):
            continue
        runs = [os.path.join(path, run) for run in sorted(os.listdir(path))
                if os.path.isdir(os.path.join(path, run))]
        if not runs:
            raise MeasurementError(f"{path} holds no run")
        totals = [run_seconds(run) for run in runs]
        run_total = [seconds for seconds, _ in totals]
        processes = [seconds for _, each in totals for seconds in each]
        rows.append((bench, len(runs), len(processes), sum(run_total), sum(processes),
                     max(run_total)))
    if not rows:
        raise MeasurementError(f"{spec_folder} holds no bench")
    return rows


def table(spec_folders):
    """The table's lines, with a total row, for one or more sign-off runs' spec folders."""
    lines = ["| Bench | Runs | Processes | Sum of run times (min) | Sum of process times (min) "
             "| Longest run (min) |",
             "|---|---|---|---|---|---|"]
    totals = [0, 0, 0.0, 0.0, 0.0]
    for spec_folder in spec_folders:
        configuration = os.path.basename(os.path.dirname(os.path.abspath(spec_folder)))
        for bench, runs, processes, run_total, process_total, longest in bench_times(spec_folder):
            name = bench if len(spec_folders) == 1 else f"{bench} ({configuration})"
            lines.append(f"| {name} | {runs} | {processes} | {run_total / 60:.1f} "
                         f"| {process_total / 60:.1f} | {longest / 60:.1f} |")
            totals = [totals[0] + runs, totals[1] + processes, totals[2] + run_total,
                      totals[3] + process_total, max(totals[4], longest)]
    lines.append(f"| total | {totals[0]} | {totals[1]} | {totals[2] / 60:.1f} "
                 f"| {totals[3] / 60:.1f} | {totals[4] / 60:.1f} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec_folders", nargs="*", default=["build/signoff/vasseg/spec"])
    args = parser.parse_args(argv)
    try:
        lines = table(args.spec_folders)
    except (MeasurementError, OSError) as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
