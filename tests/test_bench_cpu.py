# ============================================================================
# test_bench_cpu.py  tests of the bench CPU time table
# ============================================================================
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import bench_cpu  # noqa: E402

CASE = ROOT / "tests" / "cases" / "bench_cpu"


@pytest.fixture
def case(tmp_path):
    return Path(shutil.copytree(CASE, tmp_path / "klaro"))


def test_known_runs():
    assert bench_cpu.read_runs(CASE) == {
        "conv": {"ss_temp_100": 840.6, "tt": 600.0},
        "drift": {"tt": 1230.0},
        "loop": {"tt_temp_0": 0.39, "tt_temp_100": 0.78},
    }


def test_known_table_takes_the_longest_run_in_either_order():
    rows = bench_cpu.summarise(bench_cpu.read_runs(CASE))
    # conv's longer run is read first and loop's last
    assert [row[:2] for row in rows] == [("conv", 2), ("drift", 1), ("loop", 2)]
    conv, drift, loop = rows
    assert conv[2:] == (pytest.approx(1440.6 / 60), pytest.approx(840.6 / 60))
    assert drift[2:] == (pytest.approx(20.5), pytest.approx(20.5))
    assert loop[2:] == (pytest.approx(1.17 / 60), pytest.approx(0.78 / 60))


def test_printed_table(capsys):
    assert bench_cpu.main([str(CASE)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split() == ["conv", "2", "24.01", "14.01"]
    assert lines[-1].split() == ["all", "5", "44.53", "20.50"]


def remove_report(folder):
    (folder / "report.json").unlink()


def drop_cpu_line(folder):
    log = folder / "spec" / "loop" / "tt_temp_100" / "run.log"
    log.write_text(log.read_text().replace("cpu_s = 0.78\n", ""))


def print_cpu_twice(folder):
    log = folder / "spec" / "drift" / "tt" / "command.log"
    log.write_text(log.read_text() + "cpu_s = 12.00\n")


def garble_cpu(folder):
    log = folder / "spec" / "conv" / "tt" / "run.log"
    log.write_text(log.read_text().replace("cpu_s = 600", "cpu_s = 6o0"))


def negative_cpu(folder):
    log = folder / "spec" / "conv" / "tt" / "run.log"
    log.write_text(log.read_text().replace("cpu_s = 600", "cpu_s = -600"))


def remove_log(folder):
    (folder / "spec" / "drift" / "tt" / "command.log").unlink()


def remove_spec_check(folder):
    (folder / "report.json").write_text('{"checks": {"logic": {}}}\n')


def remove_runs(folder):
    shutil.rmtree(folder / "spec")


@pytest.mark.parametrize("damage", [remove_report, drop_cpu_line, print_cpu_twice, garble_cpu, negative_cpu,
                                    remove_log, remove_spec_check, remove_runs])
def test_damaged_input_fails(case, damage, capsys):
    damage(case)
    assert bench_cpu.main([str(case)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("bench_cpu: ")
