"""Gate charge of each segment group, and its worst error from the 1:2:4 ratio."""

import argparse
import os
import sys

from vasseg.records import MeasurementError, read_values, run_folder

KEYS = ("q000", "q001", "q010", "q100")


def ratio_errors(charges):
    """Per-group charges less the code-000 baseline, and the errors of groups 2 and 4 in percent."""
    base = charges["q000"]
    group1 = charges["q001"] - base
    group2 = charges["q010"] - base
    group4 = charges["q100"] - base
    for name, value in (("group 1", group1), ("group 2", group2), ("group 4", group4)):
        if value <= 0:
            raise MeasurementError(f"{name} draws {value:g} C per period over code 000: "
                                   "it did not switch, or the current sign is wrong")
    error2 = 100 * abs(group2 / (2 * group1) - 1)
    error4 = 100 * abs(group4 / (4 * group1) - 1)
    return (group1, group2, group4), error2, error4


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="run folder holding gatecharge.meta (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        charges = read_values(os.path.join(run_folder(args.dir), "gatecharge.meta"), KEYS)
        groups, error2, error4 = ratio_errors(charges)
    except MeasurementError as error:
        print(f"gatecharge: {error}", file=sys.stderr)
        return 2
    for size, charge in zip((1, 2, 4), groups):
        print(f"group{size}_pc = {charge * 1e12:.3f}")
    print(f"error2_pct = {error2:.3f}\nerror4_pct = {error4:.3f}")
    print(f"ratio_error_pct = {max(error2, error4):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
