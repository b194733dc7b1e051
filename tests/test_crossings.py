import pytest

from vasseg import crossings
from vasseg.crossings import CROSSINGS, CrossingError, parse_figures, rewrite_deck, worst_crossing

HOT = next(c for c in CROSSINGS if c.name == "ff_hot_2v7")

DECK = """Shifter bench
.param vdd=3.6 vlogic=1.8 load=30f
.temp 27
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/vasseg_ls.spice
.end
"""


def test_known_figures():
    output = "Circuit: shifter\ndelay_rise_ns = 0.377\ndelay_fall_ns = 1.364\nidle_ua = 0.002\n"
    figures = parse_figures(output, ["delay_rise_ns", "delay_fall_ns", "idle_ua"], "ls")
    assert figures == {"delay_rise_ns": 0.377, "delay_fall_ns": 1.364, "idle_ua": 0.002}


def test_missing_figure_fails():
    with pytest.raises(CrossingError, match="missing idle_ua"):
        parse_figures("delay_rise_ns = 0.377\ndelay_fall_ns = 1.364\n",
                      ["delay_rise_ns", "delay_fall_ns", "idle_ua"], "ls")


@pytest.mark.parametrize("line", [
    "Error: no such vector delay_s",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    "Warning: transient op started",
])
def test_simulator_error_fails(line):
    with pytest.raises(CrossingError, match="ngspice reported"):
        parse_figures(f"delay_rise_ns = 0.377\n{line}\n", ["delay_rise_ns"], "ls")


def test_garbled_figure_fails():
    with pytest.raises(CrossingError, match="not a number"):
        parse_figures("delay_rise_ns = 0.3.7.7\n", ["delay_rise_ns"], "ls")


def test_deck_takes_the_crossing_settings():
    header = [".include /kit/parameters_fet_ff.spice"]
    deck = rewrite_deck(DECK, HOT, header)
    lines = deck.splitlines()
    assert lines[0] == "Shifter bench"
    assert ".param vdd=2.7 vlogic=1.98" in lines
    assert ".temp 125" in lines
    assert ".temp 27" not in lines
    assert header[0] in lines
    assert not any(line.startswith(".lib") for line in lines)
    # Other parameters of the deck survive the rewrite
    assert any(line.startswith(".param") and "load=30f" in line and "vdd" not in line for line in lines)


def test_deck_without_kit_library_fails():
    with pytest.raises(CrossingError, match="no .lib line"):
        rewrite_deck(DECK.replace(".lib", "* .lib"), HOT, [])


@pytest.mark.parametrize("order", [0, 1])
def test_worst_shifter_delay_in_both_orders(order):
    slow = ("ls", "ss_cold_2v7"), {"delay_rise_ns": 0.5, "delay_fall_ns": 1.9}
    fast = ("ls", "ff_hot_2v7"), {"delay_rise_ns": 0.4, "delay_fall_ns": 1.1}
    reference = ("ls", "tt"), {"delay_rise_ns": 0.3, "delay_fall_ns": 9.0}
    pairs = [slow, fast] if order == 0 else [fast, slow]
    results = dict(pairs + [reference])
    assert worst_crossing(results, "ls") == ("ss_cold_2v7", 1.9)


@pytest.mark.parametrize("order", [0, 1])
def test_shortest_and_longest_gap_in_both_orders(order):
    short = ("dtg", "ff_hot_2v7"), {"gap_rise_ns": 1.9, "gap_fall_ns": 2.1}
    long = ("dtg", "sf_hot_4v2"), {"gap_rise_ns": 2.8, "gap_fall_ns": 3.1}
    results = dict([short, long] if order == 0 else [long, short])
    assert worst_crossing(results, "dtg") == ("ff_hot_2v7", 1.9)
    assert worst_crossing(results, "dtg_long") == ("sf_hot_4v2", 3.1)


def test_no_result_fails():
    with pytest.raises(CrossingError, match="no crossing of unit"):
        worst_crossing({("unit", "tt"): {"skew_ns": 0.1}, ("unit", "sf_hot_4v2"): None}, "unit")


def test_budget_flags_a_long_delay():
    assert crossings.shifter_budget({"delay_rise_ns": 0.4, "delay_fall_ns": 3.2, "idle_ua": 0.0}, HOT)
    assert not crossings.shifter_budget({"delay_rise_ns": 0.4, "delay_fall_ns": 2.9, "idle_ua": 0.0}, HOT)
