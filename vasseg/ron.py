"""On-resistance of the two switches from the ron bench's static points."""

import argparse
import os
import sys

from vasseg.records import MeasurementError, read_values, run_folder

KEYS = ("vin", "vsw_high", "vsw_low", "current")


def on_resistance(values):
    """Rp, Rn and their sum, with the current drawn out of sw in both phases."""
    current = values["current"]
    if current <= 0:
        raise MeasurementError(f"current {current:g} A must be drawn out of sw (positive)")
    rp = (values["vin"] - values["vsw_high"]) / current
    rn = -values["vsw_low"] / current
    for name, value in (("Rp", rp), ("Rn", rn)):
        if value <= 0:
            raise MeasurementError(f"{name} = {value:g} ohm is not positive: "
                                   "the switch did not conduct or the current runs into sw")
    return rp, rn, rp + rn


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="run folder holding ron.meta (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        values = read_values(os.path.join(run_folder(args.dir), "ron.meta"), KEYS)
        rp, rn, total = on_resistance(values)
    except MeasurementError as error:
        print(f"ron: {error}", file=sys.stderr)
        return 2
    print(f"rp_ohm = {rp:.5f}\nrn_ohm = {rn:.5f}\ntotal_ohm = {total:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
