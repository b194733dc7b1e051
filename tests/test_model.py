import math
import os

import pytest

from vasseg import model
from vasseg.records import MeasurementError

CASES = os.path.join(os.path.dirname(__file__), "cases")
KNOWN = os.path.join(CASES, "model_known.params")
TYPICAL = os.path.join(CASES, "model_tt.params")
EXTRACTED = os.path.join(CASES, "model_extracted_tt.params")

IOUT = 0.1
VOUT = 1.8


def variant(tmp_path, name, source=KNOWN, **changes):
    values = model.read_parameters(source)
    values.update(changes)
    path = str(tmp_path / f"{name}.params")
    model.write_parameters(path, values)
    return path


def divider_loss(values, duty, rp, rn):
    """Conduction loss of an ideal buck with the two switches as resistors (W)."""
    period, inductance = values["period"], values["inductance"]
    resistance = duty * rp + (1 - duty) * rn
    ripple = (VOUT + (rn + values["dcr"]) * IOUT) * (1 - duty) * period / inductance
    ripple_square = ripple ** 2 / 12
    return (resistance + values["dcr"]) * (IOUT ** 2 + ripple_square) + values["esr"] * ripple_square


def on_resistance(values, side, units=7):
    return values[f"{side}_route"] + values[f"{side}_unit"] / units


# Known answers

def test_resistive_divider():
    values = model.read_parameters(KNOWN)
    figures = model.run(KNOWN, "111", IOUT)
    rp = on_resistance(values, "rp")
    rn = on_resistance(values, "rn")
    loss = divider_loss(values, figures["duty_pct"] / 100, rp, rn)
    expected = 100 * VOUT * IOUT / (VOUT * IOUT + loss)
    assert figures["efficiency_pct"] == pytest.approx(expected, abs=0.1)
    assert figures["loss_conduction_mw"] == pytest.approx(1e3 * loss, rel=0.01)
    assert figures["loss_gate_mw"] == 0
    assert figures["loss_bias_mw"] == 0
    assert figures["loss_diode_mw"] == pytest.approx(0, abs=1e-6)
    assert figures["vout_mean_v"] == pytest.approx(VOUT, abs=1e-6)
    assert abs(figures["balance_error_pct"]) < 1e-4


@pytest.mark.parametrize("rp_unit, rn_unit", [(7.0, 1.75), (1.75, 7.0)])
def test_unequal_switches_in_both_orders(tmp_path, rp_unit, rn_unit):
    path = variant(tmp_path, "unequal", rp_unit=rp_unit, rn_unit=rn_unit)
    values = model.read_parameters(path)
    figures = model.run(path, "111", IOUT)
    loss = divider_loss(values, figures["duty_pct"] / 100, on_resistance(values, "rp"),
                        on_resistance(values, "rn"))
    assert figures["loss_conduction_mw"] == pytest.approx(1e3 * loss, rel=0.01)


def test_gate_charge_lowers_the_efficiency(tmp_path):
    values = model.read_parameters(TYPICAL)
    extra = 30e-12
    heavier = variant(tmp_path, "heavier", TYPICAL, q_unit=values["q_unit"] + extra)
    base = model.run(TYPICAL, "111", IOUT)
    loaded = model.run(heavier, "111", IOUT)

    # Seven units, each taking the extra charge from avin once a period
    gate_mw = 1e3 * 7 * extra * values["vin"] / values["period"]
    assert loaded["loss_gate_mw"] - base["loss_gate_mw"] == pytest.approx(gate_mw, rel=0.02)
    power_in_mw = 1e3 * base["e_in_nj"] * 1e-9 / (100 * values["period"])
    expected = base["efficiency_pct"] * power_in_mw / (power_in_mw + gate_mw)
    drop = base["efficiency_pct"] - loaded["efficiency_pct"]
    assert drop == pytest.approx(base["efficiency_pct"] - expected, rel=0.03)


def diode_loss_mw(values, figures, dead_rise, dead_fall):
    """Both dead times spent on the NMOS diode, at the valley and at the peak current."""
    duty = figures["duty_pct"] / 100
    rn = on_resistance(values, "rn")
    ripple = (VOUT + (rn + values["dcr"]) * IOUT) * (1 - duty) * values["period"] / values["inductance"]

    def drop(current):
        return values["vf_n"] + values["diode_slope_n"] * math.log(current / values["diode_current"])

    valley, peak = IOUT - ripple / 2, IOUT + ripple / 2
    energy = dead_rise * valley * drop(valley) + dead_fall * peak * drop(peak)
    return 1e3 * energy / values["period"]


@pytest.mark.parametrize("dead_rise, dead_fall", [(2e-9, 6e-9), (6e-9, 2e-9)])
def test_dead_time_diode_loss_in_both_orders(tmp_path, dead_rise, dead_fall):
    path = variant(tmp_path, "dead", diode_current=0.1, dead_rise=dead_rise, dead_fall=dead_fall)
    values = model.read_parameters(path)
    figures = model.run(path, "111", IOUT)
    assert figures["loss_diode_mw"] == pytest.approx(
        diode_loss_mw(values, figures, dead_rise, dead_fall), rel=0.03)


def test_longer_dead_time_lowers_the_efficiency(tmp_path):
    short = variant(tmp_path, "short", diode_current=0.1, dead_rise=2e-9, dead_fall=2e-9)
    long = variant(tmp_path, "long", diode_current=0.1, dead_rise=2e-9, dead_fall=6e-9)
    values = model.read_parameters(long)
    before = model.run(short, "111", IOUT)
    after = model.run(long, "111", IOUT)

    # The extra 4 ns carries the peak current in the diode instead of the NMOS channel
    rn = on_resistance(values, "rn")
    duty = after["duty_pct"] / 100
    ripple = (VOUT + (rn + values["dcr"]) * IOUT) * (1 - duty) * values["period"] / values["inductance"]
    peak = IOUT + ripple / 2
    drop = values["vf_n"] + values["diode_slope_n"] * math.log(peak / values["diode_current"])
    extra_mw = 1e3 * 4e-9 * peak * (drop - rn * peak) / values["period"]
    output_mw = 1e3 * VOUT * IOUT
    expected = 100 * output_mw / (output_mw * 100 / before["efficiency_pct"] + extra_mw)
    drop_pts = before["efficiency_pct"] - after["efficiency_pct"]
    assert drop_pts == pytest.approx(before["efficiency_pct"] - expected, rel=0.05)


# Stored-energy correction

def test_stored_energy_correction():
    values = model.read_parameters(TYPICAL)
    moving = model.run(TYPICAL, "111", IOUT, settle=160)
    settled = model.run(TYPICAL, "111", IOUT, settle=200)
    assert 0.2 < moving["storage_pct"] < 1.0

    # The figures follow vasseg/efficiency.py's formula from the printed end states
    delta_inductor = 0.5 * values["inductance"] * (moving["il_end_a"] ** 2 - moving["il_start_a"] ** 2)
    delta_capacitor = 0.5 * values["capacitance"] * (moving["vcap_end_v"] ** 2 - moving["vcap_start_v"] ** 2)
    assert 1e9 * delta_inductor == pytest.approx(moving["delta_e_inductor_nj"], abs=1e-6)
    assert 1e9 * delta_capacitor == pytest.approx(moving["delta_e_capacitor_nj"], abs=1e-6)
    stored_nj = 1e9 * (delta_inductor + delta_capacitor)
    assert moving["storage_pct"] == pytest.approx(100 * abs(stored_nj) / moving["e_load_nj"], rel=1e-4)
    corrected = 100 * (moving["e_load_nj"] + stored_nj) / moving["e_in_nj"]
    assert moving["efficiency_pct"] == pytest.approx(corrected, abs=1e-5)

    # Corrected, the moving window agrees with the settled one; uncorrected, it does not
    uncorrected = 100 * moving["e_load_nj"] / moving["e_in_nj"]
    assert moving["efficiency_pct"] == pytest.approx(settled["efficiency_pct"], abs=0.005)
    assert abs(uncorrected - settled["efficiency_pct"]) > 0.1


def test_trim_settles_where_the_dead_time_swings_sw():
    # At 1 mA the valley current is negative, so sw has almost reached vin when the PMOS
    # turns on, and the trim must carry sw as a state to settle
    figures = model.run(EXTRACTED, "001", 0.001)
    assert figures["vout_error_pct"] < 1e-4
    assert figures["storage_pct"] < 0.01
    assert figures["periods_run"] < 130


def test_window_out_of_steady_state_fails():
    with pytest.raises(MeasurementError, match="stored energy moved"):
        model.run(TYPICAL, "111", IOUT, settle=0)


# Faulty parameter files, each refused by the reader and by the model

FAULTY_FILES = {
    "model_absent.params": "no such file",
    "model_garbled.params": "expected 'key = value'",
    "model_repeated.params": "vf_n is repeated",
    "model_unknown.params": "unknown key",
    "model_missing.params": "missing esr",
}


@pytest.mark.parametrize("name, message", FAULTY_FILES.items())
def test_faulty_file_fails(name, message):
    path = os.path.join(CASES, name)
    with pytest.raises(MeasurementError, match=message):
        model.read_parameters(path)
    with pytest.raises(MeasurementError, match=message):
        model.run(path, "111", IOUT)


FAULTY_LINES = [
    ("dcr = 0.1", "dcr = abc", "is not a number"),
    ("dcr = 0.1", "dcr = nan", "is not a number"),
    ("dcr = 0.1", "dcr = 1e400", "is not finite"),
    ("sw_points = 3", "sw_points = 2", "sw_points"),
    ("sw_voltage_1 = 1.8", "sw_voltage_1 = 3.6", "sw_voltage_2 does not increase"),
    ("sw_charge_0 = 0.0", "sw_charge_0 = 1e-15", "sw_charge_0"),
    ("rp_unit = 3.5", "rp_unit = 0.0", "rp_unit .* must be positive"),
    ("period = 2.5e-07", "period = -2.5e-07", "period .* must be positive"),
    ("dead_rise = 0.0", "dead_rise = -1e-09", "dead_rise .* must not be negative"),
    ("q_unit = 0.0", "q_unit = -1e-15", "avin charge at 1 units is negative"),
]


@pytest.mark.parametrize("line, replacement, message", FAULTY_LINES)
def test_faulty_value_fails(tmp_path, line, replacement, message):
    with open(KNOWN) as handle:
        text = handle.read()
    assert f"\n{line}\n" in text
    path = str(tmp_path / "faulty.params")
    with open(path, "w") as handle:
        handle.write(text.replace(f"\n{line}\n", f"\n{replacement}\n"))
    with pytest.raises(MeasurementError, match=message):
        model.read_parameters(path)
    with pytest.raises(MeasurementError, match=message):
        model.run(path, "111", IOUT)


def test_fitted_unit_charge_a_hair_below_zero_is_taken(tmp_path):
    with open(TYPICAL) as handle:
        text = handle.read()
    path = str(tmp_path / "fitted.params")
    with open(path, "w") as handle:
        handle.write(text.replace("\nq_logic_unit = 5e-13\n", "\nq_logic_unit = -1e-17\n"))
    assert model.read_parameters(path)["q_logic_unit"] == -1e-17


def test_written_file_reads_back(tmp_path):
    values = model.read_parameters(TYPICAL)
    path = str(tmp_path / "copy.params")
    model.write_parameters(path, values)
    assert model.read_parameters(path) == values


def test_write_refuses_a_missing_key(tmp_path):
    values = model.read_parameters(KNOWN)
    del values["esr"]
    with pytest.raises(MeasurementError, match="missing esr"):
        model.write_parameters(str(tmp_path / "bad.params"), values)


# Runner

@pytest.mark.parametrize("code", ["000", "8", "11", "112", 7])
def test_bad_code_fails(code):
    with pytest.raises(MeasurementError, match="code"):
        model.code_number(code)


def test_code_bits():
    assert model.code_number("001") == 1
    assert model.code_number("100") == 4
    assert model.code_number("111") == 7


def test_unparsed_output_fails():
    good = "\n".join(f"{name} = 1.0" for name in model.FIGURES)
    assert model.parse_figures(good)["efficiency_pct"] == 1.0
    with pytest.raises(MeasurementError, match="unparsed"):
        model.parse_figures(good + "\n- model.sv:12: Verilog $finish")
    with pytest.raises(MeasurementError, match="missing loss_bias_mw"):
        model.parse_figures(good.replace("loss_bias_mw = 1.0", ""))
    with pytest.raises(MeasurementError, match="not a number"):
        model.parse_figures(good.replace("storage_pct = 1.0", "storage_pct = nan"))
