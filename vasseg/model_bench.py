"""Model against transistors: efficiency at 100 mA, code 111, from block runs at the corner given."""

import argparse
import os
import sys
import threading

from vasseg import lightload, model, model_parameters
from vasseg.records import MeasurementError, run_folder

CODE = "111"
LOAD = 0.1


def agreement(model_pct, transistor_pct):
    """Points between the two efficiencies, whichever is higher."""
    for name, value in (("model", model_pct), ("transistor", transistor_pct)):
        if not 0 < value <= 100:
            raise MeasurementError(f"{name} efficiency {value:g} % is outside 0 to 100 %")
    return abs(model_pct - transistor_pct)


def run(base, settle):
    """Block runs and the transistor buck side by side, then the model on the extracted parameters."""
    outcome = {}

    # The buck run is the longest, so it starts first and the block runs go on beside it
    def buck():
        try:
            outcome["buck"] = lightload.run_codes(os.path.join(base, "buck"), [CODE], LOAD, settle)
        except MeasurementError as error:
            outcome["buck_error"] = error

    thread = threading.Thread(target=buck)
    thread.start()
    try:
        extraction = model_parameters.extract_all(os.path.join(base, "parameters"))
    finally:
        thread.join()
    if "buck_error" in outcome:
        raise outcome["buck_error"]
    print(model_parameters.report(extraction))

    parameter_path = os.path.join(base, "model.params")
    model.write_parameters(parameter_path, extraction.parameters)
    figures = model.run(parameter_path, CODE, LOAD)
    transistor_pct = outcome["buck"][CODE]
    model_pct = figures["efficiency_pct"]
    for name, value in figures.items():
        print(f"model_{name} = {value:.5g}")
    print(f"transistor_efficiency_pct = {transistor_pct:.4f}")
    print(f"error_pts = {agreement(model_pct, transistor_pct):.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="work folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--settle", type=int, default=20, help="periods before the measured window")
    args = parser.parse_args(argv)
    try:
        run(run_folder(args.dir), args.settle)
    except MeasurementError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
