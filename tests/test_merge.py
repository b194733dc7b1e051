import os
import re
import shutil
import subprocess

import pytest

from vasseg.merge import NetlistError, merge_netlist

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read_case(name):
    with open(os.path.join(CASES, name + ".spice")) as source:
        return source.read()


def device_lines(text):
    return [line for line in text.splitlines() if line[:1].lower() in "xm"]


def params(line):
    return dict(re.findall(r"(\w+)=(\S+)", line))


def test_known_merge():
    # Four fingers, drain stripes inner: ad is two shared stripes, as two outer and one shared
    merged, before, after = merge_netlist(read_case("merge_known"))
    assert (before, after) == (4, 1)
    [line] = device_lines(merged)
    assert line.split()[1:5] == ["out", "in", "vss", "vss"]
    values = params(line)
    assert float(values["w"]) == pytest.approx(48)
    assert values["nf"] == "4"
    assert float(values["ad"]) == pytest.approx(6.72)
    assert float(values["as"]) == pytest.approx(10.32)
    assert float(values["pd"]) == pytest.approx(49.12)
    assert float(values["ps"]) == pytest.approx(73.72)


def test_capacitors_kept():
    merged, _, _ = merge_netlist(read_case("merge_known"))
    assert "C0 out vss 4.2f" in merged
    assert "C1 in vss 1.1f" in merged


def test_other_length_gate_bulk_drain_and_model_stay_apart():
    merged, before, after = merge_netlist(read_case("merge_apart"))
    assert (before, after) == (7, 6)
    lines = device_lines(merged)
    first = params(lines[0])
    assert first["nf"] == "2" and float(first["w"]) == pytest.approx(24)
    # The turned finger's outer stripe is on out, so it lands in ad
    assert float(first["ad"]) == pytest.approx(1.68 + 1.68)
    assert float(first["as"]) == pytest.approx(3.48 + 1.68)
    assert all(params(line)["nf"] == "1" for line in lines[1:])


@pytest.mark.parametrize("name, message", [
    ("merge_garbled", "four nets and a model"),
    ("merge_no_length", "no l"),
    ("merge_empty", "no MOSFET"),
    ("merge_unknown", "can't read"),
])
def test_bad_netlist_fails(name, message):
    with pytest.raises(NetlistError, match=message):
        merge_netlist(read_case(name))


def test_missing_file_fails(tmp_path):
    from vasseg import merge
    assert merge.main([os.path.join(CASES, "merge_absent.spice"), "-o", str(tmp_path / "out.spice")]) == 1


def drain_current(run_dir, netlist, subckt):
    library = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    deck = f"""Drain current of one subcircuit
.lib {library} tt
{netlist}
vd out 0 1.0
vg in 0 3.3
xdut out in 0 {subckt}
.control
op
let id_ua = -i(vd)*1e6
echo "id_ua = $&id_ua"
.endc
.end
"""
    with open(os.path.join(run_dir, ".spiceinit"), "w") as init:
        init.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    with open(os.path.join(run_dir, "deck.sp"), "w") as target:
        target.write(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_dir, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    match = re.search(r"^id_ua = (\S+)", result.stdout, re.MULTILINE)
    assert match, result.stdout
    return float(match.group(1))


def test_merged_device_carries_the_current_of_its_fingers(tmp_path):
    # A missing simulator fails this test rather than skipping it
    assert shutil.which("ngspice"), "ngspice is not installed"
    fingers = read_case("merge_known")
    merged, _, _ = merge_netlist(fingers)
    separate = tmp_path / "separate"
    together = tmp_path / "merged"
    separate.mkdir()
    together.mkdir()
    current_fingers = drain_current(str(separate), fingers, "known")
    current_merged = drain_current(str(together), merged, "known")
    assert current_fingers > 1000
    assert current_merged == pytest.approx(current_fingers, rel=0.01)
