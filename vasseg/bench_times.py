"""Time of each bench in a sign-off run, from the start and end stamps of its run folders."""

import argparse
import os
import sys


def run_seconds(folder):
    """Seconds from the run's command file to the last file it wrote."""
    # A deck's run leaves run.log.cmd, a command bench's run command.log.cmd
    for name in ("run.log.cmd", "command.log.cmd"):
        if os.path.exists(os.path.join(folder, name)):
            start = os.path.getmtime(os.path.join(folder, name))
            break
    else:
        raise SystemExit(f"bench_times: {folder} has no command file")
    end = max(os.path.getmtime(os.path.join(root, name))
              for root, _, names in os.walk(folder) for name in names)
    return end - start


def bench_times(spec_folder):
    rows = []
    for bench in sorted(os.listdir(spec_folder)):
        path = os.path.join(spec_folder, bench)
        if not os.path.isdir(path):
            continue
        runs = [os.path.join(path, run) for run in sorted(os.listdir(path))
                if os.path.isdir(os.path.join(path, run))]
        if not runs:
            raise SystemExit(f"bench_times: {path} holds no run")
        seconds = [run_seconds(run) for run in runs]
        rows.append((bench, len(runs), sum(seconds), max(seconds)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec_folder", nargs="?", default="build/signoff/vasseg/spec")
    args = parser.parse_args(argv)
    print("| Bench | Runs | Sum of run times (min) | Longest run (min) |")
    print("|---|---|---|---|")
    for bench, count, total, longest in bench_times(args.spec_folder):
        print(f"| {bench} | {count} | {total / 60:.1f} | {longest / 60:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
