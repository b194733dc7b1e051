"""One transistor buck run at the code and load that signoff passes (--at code=N --at iload=A)."""

import os
import sys

from vasseg import lightload
from vasseg.records import MeasurementError, parse_number, run_folder


def point_from_environment(environment):
    """Code as three bits and load in A, from SIGNOFF_CODE (1 to 7) and SIGNOFF_ILOAD."""
    missing = [name for name in ("SIGNOFF_CODE", "SIGNOFF_ILOAD") if name not in environment]
    if missing:
        raise MeasurementError(f"{' and '.join(missing)} not set: run with --at code=N --at iload=A")
    number = parse_number(environment["SIGNOFF_CODE"], "SIGNOFF_CODE")
    if number != int(number) or not 1 <= number <= 7:
        raise MeasurementError(f"SIGNOFF_CODE {number:g} is not a code from 1 to 7")
    load = parse_number(environment["SIGNOFF_ILOAD"], "SIGNOFF_ILOAD")
    if not 0 < load <= 0.2:
        raise MeasurementError(f"SIGNOFF_ILOAD {load:g} A is outside 0 to 0.2 A")
    return format(int(number), "03b"), load


def main():
    try:
        code, load = point_from_environment(os.environ)
        efficiencies = lightload.run_codes(run_folder(), [code], load, settle=20)
    except MeasurementError as error:
        print(f"buck point: {error}", file=sys.stderr)
        return 2
    print(f"efficiency_pct = {efficiencies[code]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
