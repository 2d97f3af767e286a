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


# ----------------------------------------------------------------------------
# Fine mode
# ----------------------------------------------------------------------------
PHASES = [(k + 0.5) / 64 for k in range(64)]


def test_fine_known_answer_in_both_orders():
    assert counting.code(25e6, 20e6, 0.5, m=512) == 102
    assert counting.code(25e6, 20e6, 0.5) == 26
    assert counting.code(20e6, 25e6, 0.5, m=512) == -102
    assert counting.code(20e6, 25e6, 0.5) == -25


@pytest.mark.parametrize("f_p, f_n", [(25e6, 20e6), (20e6, 25e6), (22e6, 20e6), (20e6, 21.3e6)])
def test_fine_code_is_four_coarse_codes(f_p, f_n):
    ratio = 1 - f_n / f_p if f_p >= f_n else f_p / f_n - 1
    fine = [counting.code(f_p, f_n, phase, m=512) for phase in PHASES]
    coarse = [counting.code(f_p, f_n, phase) for phase in PHASES]
    assert all(abs(code - 512 * ratio) < 1 for code in fine)
    assert sum(fine) / 64 == pytest.approx(4 * sum(coarse) / 64, abs=0.4)


def test_fine_code_saturates_at_both_ends():
    assert counting.code(30e6, 20e6, 0.5) == 43
    assert counting.code(30e6, 20e6, 0.5, m=512) == 127
    assert counting.code(20e6, 30e6, 0.5) == -42
    assert counting.code(20e6, 30e6, 0.5, m=512) == -128
    assert counting.code(1e6, 1e9, 0.5, m=512) == -128


def test_fine_conversion_draws_a_phase():
    generator = random.Random(5)
    codes = {counting.convert(25e6, 20e6, generator, m=512) for _ in range(400)}
    assert codes == {102, 103}


@pytest.mark.parametrize("m", [0, 127, 129, 256, 511, 1024, 512.0, "512", True, None])
def test_other_stop_count_fails(m):
    with pytest.raises(ValueError):
        counting.code(25e6, 20e6, 0.5, m=m)
    with pytest.raises(ValueError):
        counting.convert(25e6, 20e6, random.Random(1), m=m)
