# ============================================================================
# test_trim_bench.py  tests of the trim bench's measurement code
# ============================================================================
import math
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))

import trim_bench  # noqa: E402

LOG = """\
pair -2.0 19.0e-6 21.0e-6
pair 2.0 21.4e-6 18.6e-6
ring 0 8 2.00e7 2.10e7
ring 0 16 2.05e7 2.05e7
ring 0 24 2.10e7 2.00e7
ring 3 16 2.15e7 1.95e7
"""


def rings_with(offset_mv, per_mv=0.016, per_code=0.004):
    """Frequencies whose log ratio is per_mv (Ve - offset) + per_code (code - 15.5)."""
    rings = {}
    for ve, code in [(0.0, 8), (0.0, 16), (0.0, 24), (3.0, 16)]:
        g = per_mv * (ve - offset_mv) + per_code * (code - 15.5)
        rings[(ve, code)] = (20e6 * math.exp(g / 2), 20e6 * math.exp(-g / 2))
    return rings


def test_parse_known_log():
    pair, rings = trim_bench.parse_log(LOG, 4)
    # difference -2.0 uA at -2 mV and +2.8 uA at +2 mV crosses zero at -1/3 mV
    assert pair == pytest.approx(-1.0 / 3.0)
    assert rings[(3.0, 16)] == (2.15e7, 1.95e7)


def test_balance_known_offset_in_both_signs():
    for offset in (1.2, -1.2):
        per_mv, per_code, at_mid, _ = trim_bench.balance(rings_with(offset))
        assert per_mv == pytest.approx(0.016, rel=1e-6)
        assert per_code == pytest.approx(0.004, rel=1e-6)
        assert -at_mid / per_mv == pytest.approx(offset, abs=1e-6)


@pytest.mark.parametrize("text", [
    "",
    LOG.replace("pair 2.0 21.4e-6 18.6e-6\n", ""),
    LOG.replace("21.4e-6 18.6e-6", "18.6e-6 21.4e-6"),
    LOG.replace("19.0e-6", "1.0e-9"),
    LOG.replace("ring 3 16 2.15e7 1.95e7\n", ""),
    LOG.replace("2.15e7", "nan"),
    LOG.replace("2.15e7", "-2.15e7"),
    LOG + "Error: timestep too small\n",
])
def test_missing_or_garbled_log_fails(text):
    with pytest.raises(RuntimeError):
        trim_bench.parse_log(text, 4)


def test_pair_balance_in_both_orders():
    points = [(-2.0, 19.0e-6, 21.0e-6), (2.0, 21.4e-6, 18.6e-6)]
    assert trim_bench.pair_balance(points) == pytest.approx(-1.0 / 3.0)
    assert trim_bench.pair_balance(points[::-1]) == pytest.approx(-1.0 / 3.0)


def test_ngspice_exit_code_fails():
    with pytest.raises(RuntimeError):
        trim_bench.parse_log(LOG, 4, returncode=1)


def test_deck_kicks_the_rings_and_fits_the_window():
    text = trim_bench.deck("header.spice", "cells.spice", [(0.0, 16)])
    assert ".ic v(p4)=0 v(n4)=0" in text
    stop_us = float(re.search(r"(?m)^tran 0.2n (\S+)u$", text)[1])
    last_rise_us = trim_bench.SETTLE_US + (trim_bench.CYCLES + 1) * trim_bench.PERIOD_MAX_US
    assert stop_us >= last_rise_us
