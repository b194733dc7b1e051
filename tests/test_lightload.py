import pytest

from vasseg.lightload import light_load_gain, write_deck
from vasseg.records import MeasurementError


@pytest.mark.parametrize("efficiencies", [
    {"111": 70.0, "001": 81.5, "010": 79.0, "011": 76.0},
    {"011": 76.0, "010": 79.0, "001": 81.5, "111": 70.0},
])
def test_best_code_in_either_order(efficiencies):
    assert light_load_gain(efficiencies) == (pytest.approx(11.5), "001")


def test_code_111_best_gives_no_gain():
    assert light_load_gain({"111": 72.0, "001": 71.0}) == (pytest.approx(0.0), "111")


def test_missing_code_111_fails():
    with pytest.raises(MeasurementError, match="code 111"):
        light_load_gain({"001": 81.5, "010": 79.0})


def test_deck_sets_code_bits(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    write_deck(str(tmp_path), "011", 0.01, 5)
    deck = (tmp_path / "buck.sp").read_text()
    assert ".param code0=1 code1=1 code2=0" in deck
    assert ".param iload=0.01 vout_target=1.8 settle=5" in deck


def test_half_given_header_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/nowhere/header.sp")
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(MeasurementError, match="set together"):
        write_deck(str(tmp_path), "001", 0.01, 5)
