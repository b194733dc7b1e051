import os

import pytest

from vasseg import ron
from vasseg.records import MeasurementError, read_values

CASES = os.path.join(os.path.dirname(__file__), "cases")


def values(name):
    return read_values(os.path.join(CASES, name + ".meta"), ron.KEYS)


def test_known_on_resistance():
    # 2.7 V less 2.65 V at 100 mA, and 45 mV below ground at 100 mA
    rp, rn, total = ron.on_resistance(values("ron_known"))
    assert rp == pytest.approx(0.5, rel=1e-9)
    assert rn == pytest.approx(0.45, rel=1e-9)
    assert total == pytest.approx(0.95, rel=1e-9)


@pytest.mark.parametrize("name, message", [
    ("ron_forced_in", "drawn out of sw"),
    ("ron_no_conduction", "Rp = -0.5"),
])
def test_wrong_current_direction_fails(name, message):
    with pytest.raises(MeasurementError, match=message):
        ron.on_resistance(values(name))


@pytest.mark.parametrize("name, message", [
    ("ron_missing", "missing vsw_low"),
    ("ron_garbled", "not a number"),
    ("ron_absent", "no such file"),
])
def test_bad_input_fails(name, message):
    with pytest.raises(MeasurementError, match=message):
        values(name)
