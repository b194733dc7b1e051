import os

import pytest

from vasseg import deadtime
from vasseg.records import MeasurementError, read_table

CASES = os.path.join(os.path.dirname(__file__), "cases", "generated")
WINDOW = (500e-9, 750e-9)


def times_of(name):
    table = read_table(os.path.join(CASES, name + ".dat"), deadtime.COLUMNS)
    return deadtime.dead_times(table, *WINDOW)


# Crossings in the case: NMOS off 502.9 to 503.3 ns, PMOS on 504.8 to 505.4 ns,
# PMOS off 629.8 to 630.3 ns, NMOS on 631.7 to 632.4 ns.
EXPECTED_NS = {
    "rise_shortest": 1.5, "rise_longest": 2.5,
    "fall_shortest": 1.4, "fall_longest": 2.6,
    "gap_rise": 2.2, "gap_fall": 2.5,
}


@pytest.mark.parametrize("name", ["deadtime", "deadtime_reversed"])
def test_known_dead_times_in_either_unit_order(name):
    times = times_of(name)
    for key, value in EXPECTED_NS.items():
        assert times[key] * 1e9 == pytest.approx(value, abs=1e-4), key


def test_report_prints_both_ends_of_each_edge():
    lines = deadtime.report(times_of("deadtime")).splitlines()
    assert lines.count("rise_ns = 1.5000") == 1
    assert lines.count("rise_ns = 2.5000") == 1
    assert lines.count("fall_ns = 1.4000") == 1
    assert lines.count("fall_ns = 2.6000") == 1


def test_gate_that_never_switches_fails():
    with pytest.raises(MeasurementError, match="gn5 does not fall"):
        times_of("deadtime_stuck")


def test_swapped_window_fails():
    table = read_table(os.path.join(CASES, "deadtime.dat"), deadtime.COLUMNS)
    with pytest.raises(MeasurementError, match="not before"):
        deadtime.dead_times(table, WINDOW[1], WINDOW[0])


def test_command_line(capsys, tmp_path):
    assert deadtime.main(["--dir", CASES]) == 0
    assert "gap_fall_ns = 2.5000" in capsys.readouterr().out
    assert deadtime.main(["--dir", str(tmp_path)]) == 2
    assert "no such file" in capsys.readouterr().err
