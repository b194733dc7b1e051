"""Light-load efficiency gain: the buck run at several codes, side by side, best code less code 111."""

import argparse
import os
import shutil
import subprocess
import sys

from vasseg import efficiency
from vasseg.records import MeasurementError, run_folder

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CODES = ("111", "001", "010", "011")
PERIOD = 250e-9
LEAF_CELLS = ("vasseg_ls", "vasseg_dtg", "vasseg_sup", "vasseg_zcd", "vasseg_drv_p", "vasseg_drv_n", "vasseg_unit")


def light_load_gain(efficiencies):
    """Best efficiency of the codes run, less that of code 111, in points."""
    if "111" not in efficiencies:
        raise MeasurementError("code 111 was not run")
    if len(efficiencies) < 2:
        raise MeasurementError("no code besides 111 was run")
    best = max(efficiencies, key=efficiencies.get)
    return efficiencies[best] - efficiencies["111"], best


def header_lines():
    """The models and cells that signoff gives, or typical ones for a run by hand."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header and netlist:
        return [f".include {header}", f".include {netlist}"]
    if header or netlist:
        raise MeasurementError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set together")
    lines = [".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt",
             ".param vdd=3.6 vlogic=1.8"]
    lines += [f".include {ROOT}/cells/{cell}.spice" for cell in LEAF_CELLS]
    return lines


def write_deck(folder, code, load, settle):
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(ROOT, ".spiceinit"), folder)
    bits = {f"code{k}": code[2 - k] for k in range(3)}
    lines = [f"Vasseg light-load buck run at code {code}, {load * 1000:g} mA"]
    lines += header_lines()
    lines += [
        f".include {ROOT}/cells/vasseg_stage.spice",
        f".param code0={bits['code0']} code1={bits['code1']} code2={bits['code2']}",
        f".param iload={load} vout_target=1.8 settle={settle}",
        f".param period={PERIOD:g} duty=0.5 il0={{iload}} vc0={{vout_target}}",
        f".include {ROOT}/benches/stage_circuit.inc",
        f".include {ROOT}/benches/filter.inc",
        f".include {ROOT}/benches/buck_trim.inc",
        ".end",
    ]
    with open(os.path.join(folder, "buck.sp"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run_codes(base, codes, load, settle):
    """Runs every code as its own single-thread ngspice process, all at once."""
    running = {}
    for code in codes:
        folder = os.path.join(base, f"code_{code}")
        write_deck(folder, code, load, settle)
        log = open(os.path.join(folder, "run.log"), "w")
        running[code] = (subprocess.Popen(["ngspice", "-b", "buck.sp"], cwd=folder,
                                          stdout=log, stderr=subprocess.STDOUT), log, folder)

    efficiencies = {}
    failed = []
    for code, (process, log, folder) in running.items():
        process.wait()
        log.close()
        if process.returncode != 0:
            failed.append(f"code {code}: ngspice exit {process.returncode}, see {folder}/run.log")
            continue
        result = efficiency.measure_files(os.path.join(folder, "buck.dat"),
                                          os.path.join(folder, "buck.meta"))
        efficiencies[code] = result.efficiency_pct
        print(f"efficiency_{code}_pct = {result.efficiency_pct:.4f}")
        print(f"storage_{code}_pct = {result.storage_pct:.4f}")
    if failed:
        raise MeasurementError("; ".join(failed))
    return efficiencies


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="work folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--codes", nargs="+", default=list(CODES))
    parser.add_argument("--load", type=float, default=0.01, help="load current in A")
    parser.add_argument("--settle", type=int, default=20, help="periods before the measured window")
    args = parser.parse_args(argv)
    try:
        efficiencies = run_codes(run_folder(args.dir), args.codes, args.load, args.settle)
        if "111" in efficiencies and len(efficiencies) > 1:
            gain, best = light_load_gain(efficiencies)
            print(f"lightload: best code {best}")
            print(f"gain_pts = {gain:.4f}")
    except MeasurementError as error:
        print(f"lightload: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
