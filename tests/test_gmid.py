# ============================================================================
# test_gmid.py  tests of the sizing table generator
# ============================================================================
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tables"))

import gmid  # noqa: E402


def sweep(vt=0.3, slope_mv=40.0, length=1.0, sign=1):
    """An exponential-then-square-law device, as wrdata would print it."""
    lines = []
    for step in range(121):
        vgs = step * 0.01
        overdrive = vgs - vt
        soft = slope_mv * 1e-3 * math.log1p(math.exp(overdrive / (slope_mv * 1e-3)))
        ids = 1e-6 * gmid.WIDTH_UM / length * soft ** 2 / 0.01
        gm = 2 * ids / soft * (1 / (1 + math.exp(-overdrive / (slope_mv * 1e-3))))
        values = [sign * ids, sign * gm, vt, max(soft, 0.05), 1e-14, ids / 50]
        lines.append(" ".join(f"{sign * vgs:.6e} {value:.6e}" for value in values))
    return "\n".join(lines) + "\n"


def test_parse_known_rows():
    rows = gmid.parse_wrdata(sweep())
    assert len(rows) == 121
    assert rows[50][0] == pytest.approx(0.5)
    assert rows[50][1] > 0


def test_threshold_of_a_known_device_in_both_signs():
    for sign in (1, -1):
        rows = gmid.parse_wrdata(sweep(vt=0.3, sign=sign))
        vt_row, points = gmid.summarise(("nmos", "tt", 27, 1.0), rows)
        # 0.1 uA per square is reached just above the knee of this device
        assert 0.2 < vt_row["vt_v"] < 0.35
        assert [point["gm_id"] for point in points] == sorted(point["gm_id"] for point in points)


def test_threshold_moves_with_the_device():
    low = gmid.summarise(("nmos", "tt", 27, 1.0), gmid.parse_wrdata(sweep(vt=0.2)))[0]["vt_v"]
    high = gmid.summarise(("nmos", "tt", 27, 1.0), gmid.parse_wrdata(sweep(vt=0.4)))[0]["vt_v"]
    assert high - low == pytest.approx(0.2, abs=0.01)


@pytest.mark.parametrize("text", ["", "0.1 1e-6\n", "x " * 12 + "\n", "\n".join(["0 1"] * 12) + "\n"])
def test_garbled_wrdata_fails(text):
    with pytest.raises(ValueError):
        gmid.parse_wrdata(text)
