#!/usr/bin/env python3
"""Sizing tables of the g5v0d10v5 power devices and inverters, from ngspice sweeps."""

import concurrent.futures
import csv
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "tables"
KIT_LIBRARY = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
PARALLEL_JOBS = 2

# name: (kit section, Vin, temperature)
CORNERS = {
    "tt": ("tt", 3.6, 27),
    "ss_hot": ("ss", 2.7, 125),
    "ss_cold": ("ss", 4.2, -40),
    "ff_hot": ("ff", 4.2, 125),
    "ff_cold": ("ff", 2.7, -40),
}
DELAY_CORNERS = ["tt", "ss_hot"]

# Power device finger, as drawn in the unit segment
FINGER_W = 12.0
FINGERS = 10
LENGTH = 0.5
RON_VDS = 0.1

# Inverter delay table: 4 um NMOS and 5 um PMOS fingers, two PMOS fingers for each NMOS finger
INVERTER_FINGERS = [1, 5, 25]
INVERTER_FINGER_N = 4.0
INVERTER_FINGER_P = 5.0
LOADS_FF = [20, 100, 500, 2500, 12500]

DIFFUSION = 0.29


class TableError(RuntimeError):
    pass


def device(name, kind, drain, gate, source, width, fingers, length=LENGTH):
    """One g5v0d10v5 instance with the project's junction estimate."""
    area = DIFFUSION * width
    perimeter = 2 * (width + DIFFUSION * fingers)
    model = f"sky130_fd_pr__{kind}fet_g5v0d10v5"
    return (f"X{name} {drain} {gate} {source} {source} {model} w={width:g} l={length:g} "
            f"nf={fingers} ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")


def header(title, corner):
    section, _, temp = CORNERS[corner]
    return [title, f".lib {KIT_LIBRARY} {section}", f".temp {temp}", ""]


def device_deck(corner):
    _, vin, _ = CORNERS[corner]
    width = FINGER_W * FINGERS
    half = vin / 2
    lines = header("* power device sweeps", corner)

    # On-resistance and gm/ID
    lines += [
        device("n", "n", "nd", "ng", "0", width, FINGERS),
        device("p", "p", "pd", "pg", "pvin", width, FINGERS),
        f"vnd nd 0 {RON_VDS}",
        f"vng ng 0 {vin}",
        f"vpvin pvin 0 {vin}",
        f"vpd pd 0 {vin - RON_VDS}",
        "vpg pg 0 0",
        "",
    ]

    # Gate charge: the gate swings fully first, then the drain swings by Vin. The model's
    # gate charge depends only on the terminal voltages, so the order of the two ramps
    # does not change the total.
    lines += [
        device("nq", "n", "nqd", "nqg", "0", width, FINGERS),
        device("pq", "p", "pqd", "pqg", "pqvin", width, FINGERS),
        f"vnqd nqd 0 pwl(0 {vin} 5n {vin} 10n 0)",
        f"vnqg nqg 0 pwl(0 0 5n {vin})",
        f"vpqvin pqvin 0 {vin}",
        f"vpqd pqd 0 pwl(0 0 5n 0 10n {vin})",
        f"vpqg pqg 0 pwl(0 {vin} 5n 0)",
        "",
        ".control",
        "op",
        f"let ron_n = {RON_VDS}/(-i(vnd))",
        f"let ron_p = {RON_VDS}/i(vpd)",
        "print ron_n ron_p",
        "",
        "set wr_singlescale",
        "set wr_vecnames",
        f"alter vnd dc={half}",
        f"dc vng 0 {vin} 0.005",
        "wrdata gm_id_n.txt -i(vnd)",
        f"alter vpd dc={half}",
        f"dc vpg {vin} 0 -0.005",
        "wrdata gm_id_p.txt i(vpd)",
        "",
        "tran 10p 12n",
        "meas tran qg_n integ i(vnqg) from=0 to=12n",
        "meas tran qg_p integ i(vpqg) from=0 to=12n",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def inverter_deck(corner):
    _, vin, _ = CORNERS[corner]
    lines = header("* inverter delays", corner)
    lines += [f"vdd vdd 0 {vin}", f"vin in 0 pwl(0 0 1n 0 1.1n {vin} 301n {vin} 301.1n 0)", ""]
    measures = []

    # Each inverter is driven by a copy of itself, so its input edge is a real one
    for k in INVERTER_FINGERS:
        wn = INVERTER_FINGER_N * k
        wp = INVERTER_FINGER_P * 2 * k
        for load in LOADS_FF:
            tag = f"{k}_{load}"
            lines += [
                device(f"sn{tag}", "n", f"a{tag}", "in", "0", wn, k),
                device(f"sp{tag}", "p", f"a{tag}", "in", "vdd", wp, 2 * k),
                device(f"n{tag}", "n", f"y{tag}", f"a{tag}", "0", wn, k),
                device(f"p{tag}", "p", f"y{tag}", f"a{tag}", "vdd", wp, 2 * k),
                f"c{tag} y{tag} 0 {load}f",
            ]
            half, low, high = vin / 2, 0.2 * vin, 0.8 * vin
            measures += [
                f"meas tran tphl_{tag} trig v(a{tag}) val={half} rise=1 targ v(y{tag}) val={half} fall=1",
                f"meas tran tplh_{tag} trig v(a{tag}) val={half} fall=1 targ v(y{tag}) val={half} rise=1",
                f"meas tran tf_{tag} trig v(y{tag}) val={high} fall=1 targ v(y{tag}) val={low} fall=1",
                f"meas tran tr_{tag} trig v(y{tag}) val={low} rise=1 targ v(y{tag}) val={high} rise=1",
            ]
    lines += ["", ".control", "tran 5p 600n", *measures, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(name, deck, data_files=()):
    """Run one deck in its own folder and return its printed values and data files."""
    with tempfile.TemporaryDirectory(prefix=f"vasseg_{name}_") as folder:
        folder = pathlib.Path(folder)
        shutil.copy(ROOT / ".spiceinit", folder / ".spiceinit")
        (folder / "deck.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                                text=True)
        log = result.stdout + result.stderr
        if result.returncode != 0:
            raise TableError(f"{name}: ngspice exited with {result.returncode}\n{log[-2000:]}")

        values = {}
        for match in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE):
            values[match.group(1).lower()] = float(match.group(2))

        data = {}
        for file_name in data_files:
            path = folder / file_name
            if not path.exists():
                raise TableError(f"{name}: ngspice wrote no {file_name}\n{log[-2000:]}")
            data[file_name] = np.loadtxt(path, skiprows=1, ndmin=2)
        return values, data, log


def value(values, key, job):
    if key not in values or not math.isfinite(values[key]):
        raise TableError(f"{job}: no value for {key}")
    return values[key]


def device_tables(corner, values, data):
    _, vin, _ = CORNERS[corner]
    width = FINGER_W * FINGERS
    job = f"devices {corner}"
    ron, charge, gm_id = [], [], []
    for kind in ("n", "p"):
        ron.append([corner, kind, vin, value(values, f"ron_{kind}", job) * width / 1e3])

        qg = abs(value(values, f"qg_{kind}", job)) / width
        charge.append([corner, kind, vin, qg * 1e15, qg / vin * 1e15])

        # Gate sweep at Vds = Vin/2, turned into |Vgs| and |Id|
        sweep = data[f"gm_id_{kind}.txt"]
        if sweep.shape[0] < 10 or not np.all(np.isfinite(sweep)):
            raise TableError(f"{job}: gate sweep of the {kind}fet is short or not finite")
        vgs = sweep[:, 0] if kind == "n" else vin - sweep[:, 0]
        current = np.abs(sweep[:, 1])
        order = np.argsort(vgs)
        vgs, current = vgs[order], current[order]
        gm = np.gradient(current, vgs)
        for v, i, g in zip(vgs, current, gm):
            if i > 1e-12:
                gm_id.append([corner, kind, round(v, 4), i / width * 1e6, g / i])
    return ron, charge, gm_id


def delay_table(corner, values):
    job = f"inverters {corner}"
    rows = []
    for k in INVERTER_FINGERS:
        for load in LOADS_FF:
            tag = f"{k}_{load}"
            figures = [value(values, f"{name}_{tag}", job) * 1e9 for name in ("tphl", "tplh", "tf", "tr")]
            rows.append([corner, INVERTER_FINGER_N * k, INVERTER_FINGER_P * 2 * k, load, *figures])
    return rows


def write_csv(name, heading, rows):
    path = OUTPUT / name
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(heading)
        for row in rows:
            writer.writerow([f"{x:.6g}" if isinstance(x, float) else x for x in row])
    return path


def main():
    if shutil.which("ngspice") is None:
        raise TableError("ngspice is not on the PATH")
    if "PDK_ROOT" not in os.environ:
        raise TableError("PDK_ROOT is not set")

    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL_JOBS) as pool:
        for corner in CORNERS:
            jobs[("devices", corner)] = pool.submit(run_ngspice, f"devices_{corner}", device_deck(corner),
                                                    ["gm_id_n.txt", "gm_id_p.txt"])
        for corner in DELAY_CORNERS:
            jobs[("inverters", corner)] = pool.submit(run_ngspice, f"inverters_{corner}", inverter_deck(corner))
        results = {key: job.result() for key, job in jobs.items()}

    ron, charge, gm_id, delay = [], [], [], []
    for corner in CORNERS:
        values, data, _ = results[("devices", corner)]
        corner_ron, corner_charge, corner_gm_id = device_tables(corner, values, data)
        ron += corner_ron
        charge += corner_charge
        gm_id += corner_gm_id
    for corner in DELAY_CORNERS:
        values, _, _ = results[("inverters", corner)]
        delay += delay_table(corner, values)

    OUTPUT.mkdir(parents=True, exist_ok=True)
    write_csv("ron.csv", ["corner", "device", "vin_v", "ron_kohm_um"], ron)
    write_csv("gate_charge.csv", ["corner", "device", "vin_v", "qg_fc_per_um", "cg_ff_per_um"], charge)
    write_csv("gm_id.csv", ["corner", "device", "vgs_v", "id_per_w_ua_um", "gm_id_per_v"], gm_id)
    write_csv("inverter_delay.csv",
              ["corner", "wn_um", "wp_um", "load_ff", "tphl_ns", "tplh_ns", "tfall_ns", "trise_ns"], delay)

    # Summary
    print(f"g5v0d10v5, L = {LENGTH} um, {FINGER_W:g} um fingers, Vds = {RON_VDS} V, |Vgs| = Vin")
    print(f"{'corner':8} {'Vin':>4} {'Rn kohm*um':>11} {'Rp kohm*um':>11} {'Qg,n fC/um':>11} {'Qg,p fC/um':>11}")
    for corner, (_, vin, _) in CORNERS.items():
        rn, rp = (row[3] for row in ron if row[0] == corner)
        qn, qp = (row[3] for row in charge if row[0] == corner)
        print(f"{corner:8} {vin:4.1f} {rn:11.2f} {rp:11.2f} {qn:11.2f} {qp:11.2f}")
    print(f"tables written to {OUTPUT}")


if __name__ == "__main__":
    try:
        main()
    except TableError as error:
        print(f"tables.py: {error}", file=sys.stderr)
        sys.exit(1)
