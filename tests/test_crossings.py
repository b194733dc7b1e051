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


SUPERVISOR = {"en_peak_v": 0.3, "ok_vddl_v": 1.1, "ok_margin_v": 0.08, "en_dropout_v": 0.01,
              "lsoff_delay_ns": 1.2, "idle_ua": 1.4}


def test_supervisor_budget_met():
    assert crossings.supervisor_budget(SUPERVISOR, HOT) == []


@pytest.mark.parametrize("name, value, words", [
    ("ok_margin_v", -0.02, "before the shifters work"),
    ("lsoff_delay_ns", 3.1, "lsoff delay"),
])
def test_supervisor_budget_flags(name, value, words):
    misses = crossings.supervisor_budget(dict(SUPERVISOR, **{name: value}), HOT)
    assert len(misses) == 1 and words in misses[0]


def test_supervisor_without_margin_fails():
    output = "".join(f"{name} = {value}\n" for name, value in SUPERVISOR.items() if name != "ok_margin_v")
    with pytest.raises(CrossingError, match="missing ok_margin_v$"):
        parse_figures(output, crossings.FIGURES["sup"], "sup")


@pytest.mark.parametrize("order", [0, 1])
def test_smallest_supervisor_margin_in_both_orders(order):
    slim = ("sup", "ss_cold_2v7"), dict(SUPERVISOR, ok_margin_v=0.08, ok_vddl_v=1.11)
    wide = ("sup", "fs_cold_4v2"), dict(SUPERVISOR, ok_margin_v=0.16, ok_vddl_v=1.33)
    reference = ("sup", "tt"), dict(SUPERVISOR, ok_margin_v=0.01)
    results = dict(([slim, wide] if order == 0 else [wide, slim]) + [reference])
    assert worst_crossing(results, "sup_margin") == ("ss_cold_2v7", 0.08)
    assert worst_crossing(results, "sup") == ("fs_cold_4v2", 1.33)


def test_comparator_budget_judges_both_signs_of_the_turn_off_current():
    settled = {"trip_mv": -23.6, "delay_ns": 5.0, "armed_ua": 4.4, "idle_ua": 0.05, "i_off_111_ma": 0.3}
    assert not crossings.comparator_budget({**settled, "i_off_ma": -4.9}, HOT)
    assert not crossings.comparator_budget({**settled, "i_off_ma": 4.9}, HOT)
    assert crossings.comparator_budget({**settled, "i_off_ma": -5.2}, HOT)
    assert crossings.comparator_budget({**settled, "i_off_ma": 5.2}, HOT)
    assert not crossings.comparator_budget({**settled, "i_off_ma": 0.0, "armed_ua": 24.0}, HOT)
    assert crossings.comparator_budget({**settled, "i_off_ma": 0.0, "armed_ua": 26.3}, HOT)
    assert crossings.comparator_budget({**settled, "i_off_ma": 0.0, "idle_ua": 0.2}, HOT)
    assert not crossings.comparator_budget({**settled, "i_off_ma": 0.0, "i_off_111_ma": -4.9}, HOT)
    assert crossings.comparator_budget({**settled, "i_off_ma": 0.0, "i_off_111_ma": -5.2}, HOT)
    assert crossings.comparator_budget({**settled, "i_off_ma": 0.0, "i_off_111_ma": 5.2}, HOT)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_turn_off_current_in_both_orders(order):
    late = ("zcd", "ss_cold_2v7"), {"i_off_ma": -6.1, "i_off_111_ma": 1.1, "armed_ua": 3.9}
    early = ("zcd", "sf_hot_4v2"), {"i_off_ma": 2.4, "i_off_111_ma": -3.2, "armed_ua": 6.3}
    reference = ("zcd", "tt"), {"i_off_ma": 9.0, "i_off_111_ma": 9.0, "armed_ua": 9.0}
    results = dict(([late, early] if order == 0 else [early, late]) + [reference])
    assert worst_crossing(results, "zcd") == ("ss_cold_2v7", 6.1)
    assert worst_crossing(results, "zcd_111") == ("sf_hot_4v2", 3.2)
    assert worst_crossing(results, "zcd_current") == ("sf_hot_4v2", 6.3)
