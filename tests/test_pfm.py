import os
import re

import numpy as np
import pytest

from vasseg import pfm
from vasseg.records import MeasurementError

INDUCTANCE = 4.7e-6
CAPACITANCE = 10e-6
FILTER = {"inductance": INDUCTANCE, "capacitance": CAPACITANCE, "dcr": 0.1, "esr": 5e-3}


def test_on_time_for_a_40_ma_peak():
    assert pfm.on_time(4.2, INDUCTANCE) == pytest.approx(78.33e-9, rel=1e-3)
    assert pfm.on_time(2.7, INDUCTANCE) == pytest.approx(208.9e-9, rel=1e-3)


def test_on_time_needs_vin_above_vout():
    with pytest.raises(MeasurementError, match="not above"):
        pfm.on_time(1.8, INDUCTANCE)


def test_period_estimate_at_1_ma():
    # 104.4 ns up and 104.4 ns down at 3.6 V: 4.178 nC a pulse
    assert pfm.period_estimate(3.6, 1e-3, INDUCTANCE) == pytest.approx(4.178e-6, rel=1e-3)
    assert pfm.period_estimate(3.6, 10e-3, INDUCTANCE) == pytest.approx(417.8e-9, rel=1e-3)


def test_window_from_pulse_edge_to_pulse_edge():
    assert pfm.pulse_window(4e-6, 4, 2) == (pytest.approx(8e-6), pytest.approx(24e-6))
    assert pfm.pulse_window(40e-6, 2, 2) == (pytest.approx(80e-6), pytest.approx(160e-6))


@pytest.mark.parametrize("period, count, settle", [(0, 4, 2), (-4e-6, 4, 2), (4e-6, 4, 0), (4e-6, 0, 2)])
def test_bad_window_fails(period, count, settle):
    with pytest.raises(MeasurementError):
        pfm.pulse_window(period, count, settle)


def charging_table(rise):
    time = np.linspace(0, 20e-6, 2001)
    return {"time": time, "iout": np.full_like(time, 1e-3), "vcap": 1.8 + rise * time / 20e-6}


@pytest.mark.parametrize("rise, stored", [(20e-6, 0.1e-9), (-20e-6, -0.1e-9)])
def test_charge_balance_sign(rise, stored):
    load_charge, stored_charge = pfm.charge_balance(charging_table(rise), 2e-6, 12e-6, CAPACITANCE)
    assert load_charge == pytest.approx(10e-9, rel=1e-9)
    assert stored_charge == pytest.approx(stored, rel=1e-6)


def test_charge_balance_outside_the_run_fails():
    with pytest.raises(MeasurementError, match="not inside"):
        pfm.charge_balance(charging_table(0), 12e-6, 24e-6, CAPACITANCE)


@pytest.mark.parametrize("stored, period, balance", [(0.4e-9, 4.1e-6, 2.5), (-0.4e-9, 3.9e-6, -2.5)])
def test_next_period_in_both_directions(stored, period, balance):
    # Four pulses carried 16 nC of load charge at 1 mA
    assert pfm.next_period(4, 16e-9, stored, 1e-3) == (pytest.approx(period), pytest.approx(balance))


@pytest.mark.parametrize("pulses, load_charge, stored, message", [
    (0, 16e-9, 0, "pulses"),
    (4, 16e-9, -17e-9, "delivered"),
])
def test_next_period_bad_input_fails(pulses, load_charge, stored, message):
    with pytest.raises(MeasurementError, match=message):
        pfm.next_period(pulses, load_charge, stored, 1e-3)


def test_points_at_typical_and_elsewhere():
    assert [point.suffix for point in pfm.points_for("ff_hot")] == [""]
    names = [point.suffix for point in pfm.points_for("tt")]
    assert names == ["", "_0p1ma", "_2ma", "_5ma", "_10ma", "_1ma_111"]


# A stand-in for ngspice: every pulse puts 4 nC into the capacitor, 40 ns after its pwm edge,
# and the load draws 1 mA, so the trim must end at a 4 us period.
PULSE_CHARGE = 4e-9


def fake_run(folder, garble=False, write=True):
    deck = open(os.path.join(folder, "pfm.sp")).read()
    period = float(re.search(r"period=(\S+)", deck).group(1))
    t_end = float(re.search(r"^tran 0.5n (\S+)", deck, re.MULTILINE).group(1))
    time = np.linspace(0, t_end, 12001)
    pulses = np.floor(np.clip(time - 40e-9, 0, None) / period + 1)
    pulses[time < 40e-9] = 0
    vcap = 1.8 + (PULSE_CHARGE * pulses - 1e-3 * time) / CAPACITANCE
    columns = {"vpvin": np.full_like(time, 3.6), "ipvin": np.full_like(time, 0.55e-3),
               "vavin": np.full_like(time, 3.6), "iavin": np.full_like(time, 11e-6),
               "vvddl": np.full_like(time, 1.8), "ivddl": np.zeros_like(time),
               "vout": vcap, "iout": np.full_like(time, 1e-3),
               "il": np.zeros_like(time), "vcap": vcap}
    if not write:
        return
    with open(os.path.join(folder, "pfm.dat"), "w") as handle:
        handle.write(" ".join(pfm.efficiency.COLUMNS) + "\n")
        for row in range(len(time)):
            values = [time[row]] + [columns[name][row] for name in pfm.efficiency.COLUMNS[1:]]
            handle.write(" ".join(f"{value:.12e}" for value in values) + "\n")
        if garble:
            handle.write("1e-3 " + "nan? " * (len(pfm.efficiency.COLUMNS) - 1) + "\n")


@pytest.fixture
def plain_header(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)


def test_trim_ends_at_the_balancing_period(tmp_path, monkeypatch, plain_header):
    monkeypatch.setattr(pfm, "simulate", fake_run)
    outcome = pfm.run_point(str(tmp_path), pfm.MAIN_POINT, 3.6, FILTER)
    assert outcome.period == pytest.approx(4e-6, rel=1e-3)
    assert outcome.runs == 2
    # 1.8 mW out of 3.6 V x 0.561 mA
    assert outcome.result.efficiency_pct == pytest.approx(100 * 1.8 / (3.6 * 0.561), rel=1e-3)


def test_deck_raises_dcm_and_sets_the_on_time(tmp_path, plain_header):
    pfm.write_deck(str(tmp_path), pfm.Point("_1ma_111", "111", 1e-3, 4), 4e-6, 104e-9, 24.2e-6)
    deck = (tmp_path / "pfm.sp").read_text()
    assert ".param code0=1 code1=1 code2=1" in deck
    assert ".param period=4e-06 duty=0.026 il0=0" in deck
    assert "alterparam dcm = 1" in deck


def test_garbled_run_fails(tmp_path, monkeypatch, plain_header):
    monkeypatch.setattr(pfm, "simulate", lambda folder: fake_run(folder, garble=True))
    with pytest.raises(MeasurementError, match="not a number"):
        pfm.run_point(str(tmp_path), pfm.MAIN_POINT, 3.6, FILTER)


def test_missing_run_output_fails(tmp_path, monkeypatch, plain_header):
    monkeypatch.setattr(pfm, "simulate", lambda folder: fake_run(folder, write=False))
    with pytest.raises(MeasurementError, match="no such file"):
        pfm.run_point(str(tmp_path), pfm.MAIN_POINT, 3.6, FILTER)


def test_failed_point_makes_the_bench_fail(tmp_path, monkeypatch, capsys, plain_header):
    def failing(folder):
        raise MeasurementError("ngspice exit 1")

    monkeypatch.setattr(pfm, "simulate", failing)
    monkeypatch.setenv("SIGNOFF_CORNER", "ff_hot")
    monkeypatch.setenv("SIGNOFF_VDD", "4.2")
    assert pfm.main(["--dir", str(tmp_path)]) == 2
    assert "ngspice exit 1" in capsys.readouterr().err
