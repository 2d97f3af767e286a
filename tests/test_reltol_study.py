# ============================================================================
# test_reltol_study.py  tests of the tolerance study's choice
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))

import reltol_study  # noqa: E402


def row(corner, mode, reltol, ratio, time):
    return {"corner": corner, "mode": mode, "reltol": reltol, "ratio_counts": ratio, "time_us": time}


def table(moves):
    """Two cases at four tolerances; moves maps a tolerance to its (ratio, time) shift in the second case."""
    rows = []
    for reltol in (1e-4, 2e-4, 3e-4, 1e-3):
        rows.append(row("tt", "coarse", reltol, 11.0859, 6.0))
        ratio, time = moves.get(reltol, (0, 0))
        rows.append(row("tt", "fine", reltol, 44.3 + ratio, 24.0 + time))
    return rows


def test_all_close_takes_the_loosest():
    assert reltol_study.loosest(table({})) == 1e-3


def test_ratio_move_rules_out_a_tolerance():
    assert reltol_study.loosest(table({1e-3: (0.0031 * 10, 0)})) == 3e-4


def test_time_move_rules_out_a_tolerance():
    assert reltol_study.loosest(table({1e-3: (0, 0.02), 3e-4: (0, -0.011)})) == 2e-4


def test_moves_in_either_direction_count():
    assert reltol_study.loosest(table({2e-4: (-0.02, 0), 3e-4: (0.02, 0), 1e-3: (0, 0.5)})) == 1e-4


def test_missing_reference_fails():
    rows = [entry for entry in table({}) if entry["reltol"] != 1e-4]
    with pytest.raises(RuntimeError):
        reltol_study.loosest(rows)


def test_missing_case_fails():
    rows = table({})[:-1]
    with pytest.raises(RuntimeError):
        reltol_study.loosest(rows)


def test_cpu_seconds_read_once():
    assert reltol_study.cpu_seconds("code = 11\ncpu_s = 144.2\n") == 144.2
    for text in ("code = 11\n", "cpu_s = 1\ncpu_s = 2\n", "cpu_s = 1x\n"):
        with pytest.raises((RuntimeError, ValueError)):
            reltol_study.cpu_seconds(text)
