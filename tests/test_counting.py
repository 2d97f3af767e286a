# ============================================================================
# test_counting.py  tests of the counting model
# ============================================================================
import random
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import counting  # noqa: E402


def test_balance_gives_zero():
    for phase in (0.01, 0.5, 0.99):
        assert counting.code(20e6, 20e6, phase) == 0


def test_ring_p_twice_as_fast():
    assert counting.code(40e6, 20e6, 0.3) == 64


def test_ring_n_twice_as_fast_is_negative():
    assert counting.code(20e6, 40e6, 0.3) == -64


def test_sign_follows_the_faster_ring_in_both_orders():
    assert counting.code(22e6, 18e6, 0.5) > 0
    assert counting.code(18e6, 22e6, 0.5) < 0


def test_spread_over_phases_is_one_count():
    generator = random.Random(7)
    for ratio in (0.45, 0.7, 2.2):
        codes = {counting.convert(20e6 * ratio, 20e6, generator) for _ in range(400)}
        assert max(codes) - min(codes) <= 1, (ratio, codes)


def test_mean_follows_the_ratio():
    generator = random.Random(3)
    codes = [counting.convert(25e6, 20e6, generator) for _ in range(2000)]
    assert sum(codes) / len(codes) == pytest.approx(128 * (1 - 20 / 25), abs=0.6)


def test_extremes():
    # count_n never falls below its preset and count_p never below the two
    # stop edges, so the code runs from -127 to the saturated +127
    assert counting.code(1e9, 1e6, 0.5) == 127
    assert counting.code(1e6, 1e9, 0.5) == -127


@pytest.mark.parametrize("f_p, f_n, phase", [(0, 20e6, 0.5), (20e6, -1, 0.5), (float("nan"), 20e6, 0.5),
                                               (20e6, 20e6, 0.0), (20e6, 20e6, 1.0)])
def test_bad_input_fails(f_p, f_n, phase):
    with pytest.raises(ValueError):
        counting.code(f_p, f_n, phase)
