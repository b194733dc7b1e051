import os

import pytest

from vasseg import efficiency
from vasseg.efficiency import MeasurementError

CASES = os.path.join(os.path.dirname(__file__), "cases", "generated")


def case(data, meta=None):
    return (os.path.join(CASES, data + ".dat"), os.path.join(CASES, (meta or data) + ".meta"))


def measure(data, meta=None):
    return efficiency.measure_files(*case(data, meta))


# Steady case: 0.18378 W in (3.6 V x 50 mA, 3.6 V x 1 mA, 1.8 V x 0.1 mA) and
# (1.782 + 0.01 sin)(0.09 + 0.02 sin) = 0.16048 W out, over whole periods.
STEADY_PCT = 100 * 0.16048 / 0.18378


def test_known_efficiency():
    result = measure("steady")
    assert result.efficiency_pct == pytest.approx(STEADY_PCT, abs=0.002)
    assert result.e_in == pytest.approx(0.18378 * 2.5e-6, rel=1e-6)
    assert result.e_load == pytest.approx(0.16048 * 2.5e-6, rel=1e-6)
    assert result.storage_pct == pytest.approx(0, abs=1e-6)


def test_vout_error():
    result = measure("steady")
    assert result.vout_mean == pytest.approx(1.782, abs=1e-6)
    assert result.vout_error_pct == pytest.approx(1.0, abs=1e-4)


def test_window_edges_off_the_sample_grid():
    result = measure("steady", "steady_offgrid")
    assert result.efficiency_pct == pytest.approx(STEADY_PCT, abs=0.01)


def test_swapped_window_edges_fail():
    with pytest.raises(MeasurementError, match="not before"):
        measure("steady", "swapped_edges")


def test_swapped_supply_current_sign_fails():
    with pytest.raises(MeasurementError, match="not positive"):
        measure("wrong_sign", "steady")


def test_storage_correction():
    # Stored 2.178 nJ against 405 nJ of load: corrected 88 %, uncorrected 87.53 %
    result = measure("storing")
    assert result.delta_e_capacitor == pytest.approx(1.80005e-9, rel=1e-4)
    assert result.delta_e_inductor == pytest.approx(3.7835e-10, rel=1e-4)
    assert result.storage_pct == pytest.approx(100 * 2.17840e-9 / 405e-9, rel=1e-3)
    assert result.efficiency_pct == pytest.approx(88.0, abs=0.001)


def test_storage_guard():
    with pytest.raises(MeasurementError, match="not in steady state"):
        measure("not_settled", "storing")


@pytest.mark.parametrize("data, meta, message", [
    ("absent", "steady", "no such file"),
    ("steady", "absent", "no such file"),
    ("no_inductor_column", "steady", "missing column il"),
    ("truncated", "steady", "not inside the waveform"),
    ("garbled", "steady", "is not a number"),
])
def test_bad_input_fails(data, meta, message):
    with pytest.raises(MeasurementError, match=message):
        measure(data, meta)


def test_command_line(capsys):
    assert efficiency.main(["--dir", CASES, "--name", "steady"]) == 0
    printed = capsys.readouterr().out
    assert f"efficiency_pct = {STEADY_PCT:.4f}" in printed
    assert "vout_error_pct = 1.0000" in printed


def test_command_line_fails_on_missing_run(capsys, tmp_path):
    assert efficiency.main(["--dir", str(tmp_path)]) == 2
    assert "no such file" in capsys.readouterr().err
