# ============================================================================
# test_drift.py  tests of the drift bench's measurement code
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))

import drift  # noqa: E402

LOG = """\
t_valid             =  1.654113e-05
code = 46
ratio_counts = 45.9821
"""


def test_known_point():
    assert drift.parse_point(LOG) == (46, pytest.approx(45.9821))


def test_negative_code():
    assert drift.parse_point(LOG.replace("code = 46", "code = -12"))[0] == -12


def test_spread_in_both_orders():
    assert drift.spread([46, 44, 47]) == 3
    assert drift.spread([47, 44, 46]) == 3
    assert drift.spread([-3, 2, 0]) == 5


@pytest.mark.parametrize("text", [
    "",
    LOG.replace("code = 46\n", ""),
    LOG.replace("ratio_counts = 45.9821\n", ""),
    LOG + "code = 45\n",
    LOG.replace("46", "4x6"),
    LOG + " meas tran t_valid when v(valid)=0.6 rise=1 failed!\n",
    LOG + "Error: measure  t_valid  when(WHEN) : out of interval\n",
    LOG + "This VVP simulation has already run and can not be reused\n",
])
def test_missing_or_garbled_log_fails(text):
    with pytest.raises(RuntimeError):
        drift.parse_point(text)


def test_exit_code_fails():
    with pytest.raises(RuntimeError):
        drift.parse_point(LOG, returncode=1)


def test_deck_sets_temperature_after_header():
    text = drift.deck("/h/header.spice", "/h/cells.spice", 50)
    lines = text.splitlines()
    assert lines.index(".include /h/header.spice") < lines.index(".temp 50")
    assert "$ROOT" not in text
    assert ".subckt klaro " in text
