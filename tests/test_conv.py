# ============================================================================
# test_conv.py  tests of the transfer rows' figures
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))

import conv  # noqa: E402


def point(code, time_us):
    return {"code": code, "time_us": time_us, "ratio_counts": float(code)}


def test_known_transfer():
    found = conv.figures({-60: point(-54, 7.1), 0: point(0, 9.8), 50: point(47, 7.4)})
    assert found == {"count_m60": -54, "count_0": 0, "count_p50": 47, "step_min": 47, "span_counts": 101,
                     "time_us": pytest.approx(9.8)}


def test_smaller_step_in_both_orders():
    low = conv.figures({-60: point(-50, 7.0), 0: point(2, 9.0), 50: point(40, 8.0)})
    high = conv.figures({-60: point(-40, 7.0), 0: point(2, 9.0), 50: point(50, 8.0)})
    assert (low["step_min"], high["step_min"]) == (38, 42)


def test_longest_time_in_every_position():
    for slow in (-60, 0, 50):
        points = {ve: point(ve, 12.5 if ve == slow else 6.0) for ve in (-60, 0, 50)}
        assert conv.figures(points)["time_us"] == pytest.approx(12.5)


def test_backward_step_is_negative():
    assert conv.figures({-60: point(-5, 7.0), 0: point(-8, 9.0), 50: point(40, 8.0)})["step_min"] == -3


@pytest.mark.parametrize("inputs", [(-60, 0), (-60, 0, 50, 20), (-60, 0, 40)])
def test_wrong_inputs_fail(inputs):
    with pytest.raises(RuntimeError, match="conversions at"):
        conv.figures({ve: point(0, 8.0) for ve in inputs})


def test_missing_code_fails():
    with pytest.raises(KeyError):
        conv.figures({-60: {"time_us": 7.0}, 0: point(0, 9.0), 50: point(40, 8.0)})
