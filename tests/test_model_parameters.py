import math
import os
import shutil
import stat

import numpy as np
import pytest

from vasseg import model, model_parameters as mp
from vasseg.records import MeasurementError, read_table, read_values

CASES = os.path.join(os.path.dirname(__file__), "cases")
VIN = 3.6


def case(name):
    return os.path.join(CASES, name)


# SPICE numbers and the filter

@pytest.mark.parametrize("text, value", [
    ("4.7u", 4.7e-6), ("4.7uH", 4.7e-6), ("10MEG", 1e7), ("5m", 5e-3), ("5mohm", 5e-3),
    ("2mil", 50.8e-6), ("2.2nF", 2.2e-9), ("-3e-3", -3e-3), (".5", 0.5), ("1k", 1e3),
])
def test_spice_numbers(text, value):
    assert mp.parse_spice_number(text, "test") == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["{dcr/20}", "abc", "", "1.2.3"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(MeasurementError, match="not a SPICE number"):
        mp.parse_spice_number(text, "test")


def test_filter_with_suffixes():
    values = mp.read_filter(case("model_parameters_filter.inc"))
    assert values["inductance"] == pytest.approx(4.7e-6)
    assert values["capacitance"] == pytest.approx(22e-6)
    assert values["dcr"] == pytest.approx(0.1)
    assert values["esr"] == pytest.approx(5e-3)


@pytest.mark.parametrize("name, message", [
    ("model_parameters_filter_no_esr.inc", "no .param value for esr"),
    ("model_parameters_filter_expression.inc", "not a SPICE number"),
    ("model_parameters_filter_absent.inc", "no such file"),
])
def test_bad_filter_fails(name, message):
    with pytest.raises(MeasurementError, match=message):
        mp.read_filter(case(name))


# Fits

ROUTE, UNIT = 0.05, 2.6
UNITS_RON = (1, 2, 4, 7)


def resistances(perturbation=(0, 0, 0, 0), order=UNITS_RON):
    exact = {n: ROUTE + UNIT / n for n in UNITS_RON}
    return {n: exact[n] + perturbation[UNITS_RON.index(n)] for n in order}


def test_exact_resistances():
    route, unit, residual = mp.fit_resistance(resistances())
    assert route == pytest.approx(ROUTE, rel=1e-9)
    assert unit == pytest.approx(UNIT, rel=1e-9)
    assert residual == pytest.approx(0, abs=1e-9)


# Both perturbations are orthogonal to the fit's columns 1 and 1/n, so the fit returns the
# exact route and unit and the residual is the perturbation itself. The worst point is at
# n = 4 in the first and at n = 7 in the second.
@pytest.mark.parametrize("perturbation, worst", [
    ((0.001, -0.003, 0.002, 0), 100 * 0.002 / (ROUTE + UNIT / 4)),
    ((0, 0.003, -0.010, 0.007), 100 * 0.007 / (ROUTE + UNIT / 7)),
])
@pytest.mark.parametrize("order", [UNITS_RON, UNITS_RON[::-1]])
def test_resistance_residual_picks_the_worst(perturbation, worst, order):
    route, unit, residual = mp.fit_resistance(resistances(perturbation, order))
    assert route == pytest.approx(ROUTE, rel=1e-9)
    assert unit == pytest.approx(UNIT, rel=1e-9)
    assert residual == pytest.approx(worst, rel=1e-6)


def test_unit_missing_from_group_4_misses_the_resistance_fit():
    points = resistances()
    points[4] = ROUTE + UNIT / 3
    points[7] = ROUTE + UNIT / 6
    assert mp.fit_resistance(points)[2] > 5


@pytest.mark.parametrize("points, message", [
    ({1: 2.65, 2: 1.35}, "at least 3"),
    ({1: 2.65, 2: -1.35, 4: 0.7}, "not positive"),
    ({1: 1.0, 2: 1.5, 4: 2.0, 7: 2.5}, "unit resistance"),
])
def test_bad_resistances_fail(points, message):
    with pytest.raises(MeasurementError, match=message):
        mp.fit_resistance(points)


BASE, CHARGE = 8e-12, 30e-12
UNITS_CHARGE = (0, 1, 2, 4, 7)


def charges(perturbation=(0, 0, 0, 0, 0), order=UNITS_CHARGE):
    return {n: BASE + CHARGE * n + perturbation[UNITS_CHARGE.index(n)] for n in order}


def test_exact_charges():
    base, unit, residual = mp.fit_charge(charges())
    assert base == pytest.approx(BASE, rel=1e-9)
    assert unit == pytest.approx(CHARGE, rel=1e-9)
    assert residual == pytest.approx(0, abs=1e-9)


# Orthogonal to the columns 1 and n again, 0.1 pC a step. The worst error in percent of n
# units is 0.2 pC at n = 1 in the first and 0.3 pC at n = 2 in the second.
@pytest.mark.parametrize("perturbation, worst", [
    ((0.1e-12, -0.2e-12, 0.1e-12, 0, 0), 100 * 0.2 / 30),
    ((0, 0, 0.3e-12, -0.5e-12, 0.2e-12), 100 * 0.3 / 60),
])
@pytest.mark.parametrize("order", [UNITS_CHARGE, UNITS_CHARGE[::-1]])
def test_charge_residual_picks_the_worst(perturbation, worst, order):
    base, unit, residual = mp.fit_charge(charges(perturbation, order))
    assert base == pytest.approx(BASE, rel=1e-9)
    assert unit == pytest.approx(CHARGE, rel=1e-9)
    assert residual == pytest.approx(worst, rel=1e-6)


def test_unit_missing_from_group_4_misses_the_charge_fit():
    points = charges()
    points[4] = BASE + 3 * CHARGE
    points[7] = BASE + 6 * CHARGE
    assert mp.fit_charge(points)[2] > 5


@pytest.mark.parametrize("points, message", [
    ({1: 38e-12, 2: 68e-12, 4: 128e-12}, "code 000"),
    ({0: 8e-12, 1: 8e-12, 2: 8e-12}, "not positive"),
])
def test_bad_charges_fail(points, message):
    with pytest.raises(MeasurementError, match=message):
        mp.fit_charge(points)


# Switch-node charge

C_ZERO, C_SLOPE, LEAKAGE = 12e-12, 1.5e-12, 1e-6
RAMPS = {"t_up_start": 300e-9, "t_up_stop": 600e-9, "t_down_start": 700e-9,
         "t_down_stop": 1000e-9}
SWEEP_ORDER = ("t_up_start", "t_up_stop", "t_down_start", "t_down_stop")


def sweep_table():
    """Sw ramped up and down at 12 V/us, C = C_ZERO + C_SLOPE v, and a leakage growing with v.

    Within each ramp the current is linear in time, as the trapezoids take it. Samples 1 ps
    either side of each corner hold the current's steps there.
    """
    corners = np.array([RAMPS[key] for key in SWEEP_ORDER])
    time = np.unique(np.concatenate([np.arange(0, 1051) * 1e-9, corners - 1e-12,
                                     corners + 1e-12]))
    voltage = np.interp(time, np.concatenate([[0], corners, [1050e-9]]), [0, 0, VIN, VIN, 0, 0])
    rate = np.zeros_like(time)
    rate[(time > RAMPS["t_up_start"]) & (time < RAMPS["t_up_stop"])] = VIN / 300e-9
    rate[(time > RAMPS["t_down_start"]) & (time < RAMPS["t_down_stop"])] = -VIN / 300e-9
    table = {"time": time, "vsw": voltage,
             "isw": (C_ZERO + C_SLOPE * voltage) * rate + LEAKAGE * voltage / VIN,
             "vpvin": np.full_like(time, VIN)}
    for k in range(1, 8):
        table[f"gp{k}"] = np.full_like(time, VIN)
        table[f"gn{k}"] = np.zeros_like(time)
    return table


def test_sweep_charge_from_a_known_ramp():
    voltages, charges_table, c_low, c_high = mp.sweep_charge(sweep_table(), RAMPS, VIN)
    assert len(voltages) == mp.SW_POINTS
    assert voltages[0] == 0 and voltages[-1] == pytest.approx(VIN)
    expected = C_ZERO * voltages + C_SLOPE * voltages ** 2 / 2
    assert charges_table == pytest.approx(expected, rel=1e-4, abs=1e-17)
    assert c_low == pytest.approx(C_ZERO, rel=1e-4)
    assert c_high == pytest.approx(C_ZERO + C_SLOPE * VIN, rel=1e-4)


def test_sweep_leakage_cancels():
    with_leakage = mp.sweep_charge(sweep_table(), RAMPS, VIN)[1]
    table = sweep_table()
    table["isw"] = table["isw"] - LEAKAGE * table["vsw"] / VIN
    without = mp.sweep_charge(table, RAMPS, VIN)[1]
    assert with_leakage == pytest.approx(without, rel=1e-9, abs=1e-18)


def test_sweep_with_a_gate_turned_on_fails():
    table = sweep_table()
    table["gn3"] = np.where(table["vsw"] > 2, 0.6, 0.0)
    with pytest.raises(MeasurementError, match="did not hold it off"):
        mp.sweep_charge(table, RAMPS, VIN)


def test_sweep_short_of_vin_fails():
    table = sweep_table()
    table["vsw"] = table["vsw"] * 0.9
    with pytest.raises(MeasurementError, match="not over"):
        mp.sweep_charge(table, RAMPS, VIN)


def test_sweep_with_unequal_ramps_fails():
    with pytest.raises(MeasurementError, match="same time"):
        mp.sweep_charge(sweep_table(), dict(RAMPS, t_down_stop=900e-9), VIN)


# Gate timing

WINDOW = (500e-9, 750e-9)


def gates():
    return read_table(case("model_parameters_gates.dat"), mp.deadtime_columns())


def test_known_gate_timing():
    # Dead times 2.0 ns less the NMOS fall and 3.0 ns less the PMOS rise, means over the units
    timing = mp.gate_timing(gates(), *WINDOW)
    assert timing["dead_rise"] * 1e9 == pytest.approx(1.57, abs=1e-6)
    assert timing["dead_fall"] * 1e9 == pytest.approx(2.44, abs=1e-6)
    assert timing["edge_n"] * 1e9 == pytest.approx((0.43 + 0.60) / 2, abs=1e-6)
    assert timing["edge_p"] * 1e9 == pytest.approx((0.70 + 0.56) / 2, abs=1e-6)


def test_stuck_gate_fails():
    table = gates()
    table["gn5"] = np.full_like(table["gn5"], VIN)
    with pytest.raises(MeasurementError, match="gn5 does not fall"):
        mp.gate_timing(table, *WINDOW)


def test_overlapping_gates_fail():
    # Unit 2's PMOS gate 2.5 ns early, so that it turns on before its NMOS gate is off
    table = gates()
    dense = np.linspace(*WINDOW, 25001)
    early = {name: np.interp(dense, table["time"], table[name]) for name in table}
    early["time"] = dense
    early["gp2"] = np.interp(dense + 2.5e-9, table["time"], table["gp2"])
    with pytest.raises(MeasurementError, match="overlap"):
        mp.gate_timing(early, *WINDOW)


# Body diodes

def diode_values(**changes):
    values = read_values(case("model_parameters_diode.meta"), mp.DIODE_KEYS)
    values.update(changes)
    return values


def test_known_diode_drops():
    drops = mp.diode_drops(diode_values(), 0.1)
    assert drops["vf_n"] == pytest.approx(0.70 + 0.06 * math.log(10), rel=1e-9)
    assert drops["vf_p"] == pytest.approx(0.80 + 0.10 * math.log(10), rel=1e-9)
    assert drops["diode_slope_n"] == pytest.approx(0.06, rel=1e-9)
    assert drops["diode_slope_p"] == pytest.approx(0.10, rel=1e-9)


@pytest.mark.parametrize("changes, current, message", [
    ({"vf_n_large": -0.8}, 0.1, "not positive"),
    ({"vf_p_large": 0.7}, 0.1, "does not grow"),
    ({}, 0.2, "not at 0.2 A"),
    ({"current_small": 0.2}, 0.1, "increasing"),
])
def test_bad_diode_drops_fail(changes, current, message):
    with pytest.raises(MeasurementError, match=message):
        mp.diode_drops(diode_values(**changes), current)


# Runs and their outputs, synthetic

def write_values(path, values):
    with open(path, "w") as handle:
        handle.write("".join(f"{key} = {value!r}\n" for key, value in values.items()))


def write_columns(path, table):
    names = list(table)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


FILTER = {"inductance": 4.7e-6, "dcr": 0.1, "capacitance": 10e-6, "esr": 5e-3}


@pytest.fixture
def outputs(tmp_path):
    """A run folder for every deck, with outputs made from known parameters."""
    folders = {}
    for run in mp.runs():
        folder = tmp_path / run.name
        folder.mkdir()
        folders[run.name] = (str(folder), run.body)
    for code in mp.RESISTANCE_CODES:
        n, current = mp.units_of(code), mp.ron_current(code)
        write_values(tmp_path / f"ron_{code}" / "model_ron.meta", {
            "vin": VIN, "vsw_high": VIN - current * (0.05 + 2.6 / n),
            "vsw_low": -current * (0.05 + 1.7 / n), "current": current})
    for code in mp.CHARGE_CODES:
        n = mp.units_of(code)
        write_values(tmp_path / f"charge_{code}" / "model_gatecharge.meta",
                     {"q_avin": 8e-12 + 30e-12 * n, "q_vddl": 0.08e-12 + 0.001e-12 * n})
    write_values(tmp_path / "static" / "model_static.meta", {"i_avin": 11e-6, "i_vddl": 2e-9})
    shutil.copy(case("model_parameters_gates.dat"), tmp_path / "deadtime" / "model_deadtime.dat")
    write_values(tmp_path / "deadtime" / "model_deadtime.meta",
                 {"t_start": WINDOW[0], "t_stop": WINDOW[1]})
    shutil.copy(case("model_parameters_diode.meta"), tmp_path / "diode" / "model_diode.meta")
    write_columns(tmp_path / "sweep" / "model_sweep.dat", sweep_table())
    write_values(tmp_path / "sweep" / "model_sweep.meta", RAMPS)
    return folders


def test_measure_known_outputs(outputs, tmp_path):
    extraction = mp.measure(outputs, VIN, 1.8, FILTER)
    p, figures = extraction.parameters, extraction.figures
    assert p["rp_route"] == pytest.approx(0.05, rel=1e-6)
    assert p["rp_unit"] == pytest.approx(2.6, rel=1e-6)
    assert p["rn_route"] == pytest.approx(0.05, rel=1e-6)
    assert p["rn_unit"] == pytest.approx(1.7, rel=1e-6)
    assert p["q_unit"] == pytest.approx(30e-12, rel=1e-6)
    assert p["q_base"] == pytest.approx(8e-12 - 11e-6 * mp.PERIOD, rel=1e-6)
    assert p["q_logic_unit"] == pytest.approx(0.001e-12, rel=1e-6)
    assert p["q_logic_base"] == pytest.approx(0.08e-12 - 2e-9 * mp.PERIOD, rel=1e-6)
    assert p["i_bias"] == pytest.approx(11e-6) and p["i_logic"] == pytest.approx(2e-9)
    assert p["dead_rise"] == pytest.approx(1.57e-9, rel=1e-6)
    assert p["edge_p"] == pytest.approx(0.63e-9, rel=1e-6)
    assert p["vf_n"] == pytest.approx(0.70 + 0.06 * math.log(10), rel=1e-9)
    assert p["diode_current"] == 0.1
    assert p["sw_charge_0"] == 0 and p[f"sw_voltage_{mp.SW_POINTS - 1}"] == VIN
    assert figures["rp_001_ohm"] == pytest.approx(2.65, rel=1e-6)
    assert figures["q_111_pc"] == pytest.approx(218, rel=1e-6)
    assert figures["unit_fit_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["q_sw_pc"] == pytest.approx((C_ZERO * VIN + C_SLOPE * VIN ** 2 / 2) * 1e12,
                                               rel=1e-4)

    path = str(tmp_path / mp.PARAMETER_FILE)
    model.write_parameters(path, p)
    assert model.read_parameters(path) == pytest.approx(p, rel=1e-9, abs=1e-30)


def test_corner_vin_must_match_the_runs(outputs):
    with pytest.raises(MeasurementError, match="corner's vin"):
        mp.measure(outputs, 4.2, 1.8, FILTER)


def garble(path):
    with open(path) as handle:
        lines = handle.readlines()
    lines[-1] = lines[-1].replace("e", "x", 1)
    with open(path, "w") as handle:
        handle.writelines(lines)


@pytest.mark.parametrize("run, name", [
    ("ron_100", "model_ron.meta"), ("charge_000", "model_gatecharge.meta"),
    ("static", "model_static.meta"), ("deadtime", "model_deadtime.dat"),
    ("deadtime", "model_deadtime.meta"), ("diode", "model_diode.meta"),
    ("sweep", "model_sweep.dat"), ("sweep", "model_sweep.meta"),
])
@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_damaged_output_fails(outputs, run, name, damage):
    path = os.path.join(outputs[run][0], name)
    if damage == "missing":
        os.remove(path)
    else:
        garble(path)
    with pytest.raises(MeasurementError):
        mp.measure(outputs, VIN, 1.8, FILTER)


def test_run_output_without_a_value_fails(outputs):
    shutil.copy(case("model_parameters_ron_garbled.meta"),
                os.path.join(outputs["ron_010"][0], "model_ron.meta"))
    with pytest.raises(MeasurementError, match="not a number"):
        mp.measure(outputs, VIN, 1.8, FILTER)


# Decks and failed runs

@pytest.fixture
def hand_header(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)


def test_decks(tmp_path, hand_header):
    plan = {run.name: run for run in mp.runs()}
    mp.write_deck(str(tmp_path / "ron"), plan["ron_001"])
    deck = (tmp_path / "ron" / "model_ron.sp").read_text()
    assert ".param code0=1 code1=0 code2=0" in deck
    assert "iload=0.01428571429" in deck
    assert "filter.inc" not in deck and deck.rstrip().endswith("model_ron.inc\n.end")
    mp.write_deck(str(tmp_path / "deadtime"), plan["deadtime"])
    deck = (tmp_path / "deadtime" / "model_deadtime.sp").read_text()
    assert ".param code0=1 code1=1 code2=1" in deck and "filter.inc" in deck
    assert "set units = ( 1 2 3 4 5 6 7 )" in deck


def fake_ngspice(tmp_path, monkeypatch, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


@pytest.mark.parametrize("script, message", [
    ("exit 1\n", "ngspice exit 1"),
    ("echo 'Error: measure  charge_avin  integ : out of interval'\n", "out of interval"),
    ("echo 'doAnalyses: TRAN:  Timestep too small'\n", "Timestep too small"),
])
def test_failed_simulation_fails(tmp_path, monkeypatch, hand_header, script, message):
    fake_ngspice(tmp_path, monkeypatch, script)
    with pytest.raises(MeasurementError, match=message):
        mp.run_all(str(tmp_path / "runs"), mp.runs()[:3], jobs=2)


def test_command_line_fails_on_a_failed_simulation(tmp_path, monkeypatch, hand_header, capsys):
    fake_ngspice(tmp_path, monkeypatch, "exit 3\n")
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert mp.main(["--dir", str(tmp_path / "runs"), "--jobs", "2"]) == 2
    assert "ngspice exit 3" in capsys.readouterr().err


def test_stage_units(tmp_path):
    assert mp.stage_units() == (1, 2, 3, 4, 5, 6, 7)
    with open(mp.STAGE) as handle:
        lines = handle.readlines()
    short = tmp_path / "short.spice"
    short.write_text("".join(line for line in lines if not line.startswith("xunit7 ")))
    assert mp.stage_units(str(short)) == (1, 2, 3, 4, 5, 6)
    empty = tmp_path / "empty.spice"
    empty.write_text("".join(line for line in lines if not line.startswith("xunit")))
    with pytest.raises(MeasurementError, match="no vasseg_unit"):
        mp.stage_units(str(empty))


def test_gate_timing_over_the_units_present():
    # Units 1 to 6 only: NMOS falls of 0.40 to 0.45 ns and PMOS rises of 0.50 to 0.60 ns
    timing = mp.gate_timing(gates(), *WINDOW, units=(1, 2, 3, 4, 5, 6))
    assert timing["dead_rise"] * 1e9 == pytest.approx(2.0 - 0.425, abs=1e-6)
    assert timing["dead_fall"] * 1e9 == pytest.approx(3.0 - 0.55, abs=1e-6)


def test_command_line_needs_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        mp.main([])
