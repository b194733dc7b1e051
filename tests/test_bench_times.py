import os
import shutil

import pytest

from vasseg.bench_times import bench_times, main, table
from vasseg.records import MeasurementError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "bench_times")
EPOCH = 1_800_000_000


def build(folder, manifest="known.txt", moved=None):
    """Writes the run folders that a manifest lists, each file stamped at its own second."""
    spec = os.path.join(folder, "vasseg", "spec")
    with open(os.path.join(CASES, manifest)) as handle:
        for line in handle:
            if not line.strip() or line.startswith("#"):
                continue
            seconds, path = line.split()
            seconds = (moved or {}).get(path, float(seconds))
            target = os.path.join(spec, path)
            os.makedirs(os.path.dirname(target), exist_ok=True)
            source = os.path.join(CASES, os.path.basename(path))
            if os.path.isfile(source):
                shutil.copy(source, target)
            else:
                open(target, "w").close()
            os.utime(target, (EPOCH + seconds, EPOCH + seconds))
    return spec


def rows_by_bench(spec):
    return {row[0]: row[1:] for row in bench_times(spec)}


def test_known_times(tmp_path):
    rows = rows_by_bench(build(str(tmp_path)))

    # Two deck runs of one process each
    assert rows["buck"] == (2, 2, pytest.approx(1260), pytest.approx(1260), pytest.approx(840))

    # Four processes side by side in one 705 s command
    assert rows["lightload"] == (1, 4, pytest.approx(705), pytest.approx(2447), pytest.approx(705))

    # The buck beside two block runs that run_times.txt timed
    assert rows["model"] == (1, 3, pytest.approx(570), pytest.approx(633), pytest.approx(570))


def test_longest_run_in_either_order(tmp_path):
    spec = build(str(tmp_path), moved={"buck/tt/run.log": 300, "buck/tt/buck.dat": 310,
                                       "buck/ss_hot/run.log": 900})
    assert rows_by_bench(spec)["buck"][4] == pytest.approx(900)


def test_total_row(tmp_path):
    lines = table([build(str(tmp_path))])
    assert lines[-1] == "| total | 4 | 9 | 42.2 | 72.3 | 14.0 |"
    assert "| lightload | 1 | 4 | 11.8 | 40.8 | 11.8 |" in lines


def test_several_runs_name_their_configuration(tmp_path):
    spec = build(str(tmp_path))
    lines = table([spec, spec])
    assert "| buck (vasseg) | 2 | 2 | 21.0 | 21.0 | 14.0 |" in lines
    assert lines[-1] == "| total | 8 | 18 | 84.5 | 144.7 | 14.0 |"


def test_missing_command_file_fails(tmp_path):
    spec = build(str(tmp_path))
    os.remove(os.path.join(spec, "buck", "tt", "run.log.cmd"))
    with pytest.raises(MeasurementError, match="no command file"):
        bench_times(spec)


def test_garbled_run_times_fails(tmp_path):
    spec = build(str(tmp_path))
    shutil.copy(os.path.join(CASES, "run_times_garbled.txt"),
                os.path.join(spec, "model", "tt", "parameters", "run_times.txt"))
    with pytest.raises(MeasurementError, match="expected 'NAME cpu S s, wall S s'"):
        bench_times(spec)


def test_run_times_of_a_missing_run_fails(tmp_path):
    spec = build(str(tmp_path))
    shutil.rmtree(os.path.join(spec, "model", "tt", "parameters", "ron_111"))
    with pytest.raises(MeasurementError, match="ron_111"):
        bench_times(spec)


def test_command_without_processes_fails(tmp_path):
    spec = build(str(tmp_path))
    for code in ("111", "001", "010", "011"):
        os.remove(os.path.join(spec, "lightload", "tt", f"code_{code}", "run.log"))
    with pytest.raises(MeasurementError, match="no ngspice run folder"):
        bench_times(spec)


def test_bench_without_runs_fails(tmp_path):
    spec = build(str(tmp_path))
    os.makedirs(os.path.join(spec, "current"))
    with pytest.raises(MeasurementError, match="holds no run"):
        bench_times(spec)


def test_missing_folder_fails(tmp_path, capsys):
    assert main([str(tmp_path / "nowhere")]) == 2
    assert "no such folder" in capsys.readouterr().err
