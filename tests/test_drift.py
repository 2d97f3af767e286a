# ============================================================================
# test_drift.py  tests of the drift bench's figures
# ============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))

import drift  # noqa: E402


def test_spread_in_both_orders():
    assert drift.spread([46, 44, 47]) == 3
    assert drift.spread([47, 44, 46]) == 3
    assert drift.spread([-3, 2, 0]) == 5


def test_wake_code_step_in_both_orders():
    assert drift.wake_code_step({"code": 46, "code_next": 48}) == 2
    assert drift.wake_code_step({"code": 48, "code_next": 46}) == 2
    assert drift.wake_code_step({"code": -3, "code_next": -3}) == 0


def test_only_the_hot_session_converts_twice(monkeypatch):
    calls = []
    monkeypatch.setattr(drift.conversion, "run", lambda *arguments: calls.append(arguments) or {})
    for temperature in drift.TEMPERATURES:
        drift.run("/work", "/h/header.spice", "/h/cells.spice", temperature)
    assert [(call[5], call[6]) for call in calls] == [(0, 1), (50, 1), (100, 2)]
    assert {call[4] for call in calls} == {50}
