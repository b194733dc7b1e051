import os

import pytest

from vasseg import gatecharge
from vasseg.records import MeasurementError, read_values

CASES = os.path.join(os.path.dirname(__file__), "cases")


def charges(name):
    return read_values(os.path.join(CASES, name + ".meta"), gatecharge.KEYS)


@pytest.mark.parametrize("name, error2, error4", [
    ("gatecharge_group4_worst", 3.0, 8.0),
    ("gatecharge_group2_worst", 8.0, 3.0),
])
def test_worst_group_in_either_order(name, error2, error4, capsys, tmp_path):
    groups, found2, found4 = gatecharge.ratio_errors(charges(name))
    assert groups[0] == pytest.approx(20e-12, rel=1e-9)
    assert found2 == pytest.approx(error2, abs=1e-6)
    assert found4 == pytest.approx(error4, abs=1e-6)

    with open(os.path.join(CASES, name + ".meta")) as source:
        (tmp_path / "gatecharge.meta").write_text(source.read())
    assert gatecharge.main(["--dir", str(tmp_path)]) == 0
    assert "ratio_error_pct = 8.000" in capsys.readouterr().out


def test_group_below_baseline_fails():
    with pytest.raises(MeasurementError, match="group 1 draws"):
        gatecharge.ratio_errors(charges("gatecharge_no_group1"))


def test_missing_code_fails():
    with pytest.raises(MeasurementError, match="missing q010"):
        charges("gatecharge_missing")
