# ============================================================================
# test_trim.py  tests of the production trim script
# ============================================================================
import math
import random
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "trim"))

import klaro_trim  # noqa: E402

CASES = ROOT / "tests" / "cases"


def counts(offset_steps, slope=0.8, codes=(8, 16, 24), repeats=4, seed=1):
    """Quantized codes of a part whose code is zero at trim code offset_steps, with a random start phase."""
    generator = random.Random(seed)
    rows = []
    for trim in codes:
        for _ in range(repeats):
            exact = slope * (trim - offset_steps)
            rows.append((trim, math.floor(exact + generator.random())))
    return rows


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_known_answer_from_case_file():
    pairs = klaro_trim.parse_counts((CASES / "trim_counts_known.csv").read_text())
    code, zero, slope = klaro_trim.trim_code(pairs)
    assert code == 19
    assert zero == pytest.approx(19.0, abs=0.01)
    assert slope == pytest.approx(0.8, abs=0.01)


def test_quantized_counts_land_within_one_code():
    for seed in range(20):
        target = 3.3 + 1.37 * seed
        code, _, _ = klaro_trim.trim_code(counts(target, seed=seed))
        assert abs(code - target) <= 1.0, (seed, code, target)


def test_lowest_and_highest_codes():
    assert klaro_trim.trim_code(counts(0.1, repeats=8))[0] == 0
    assert klaro_trim.trim_code(counts(30.9, repeats=8))[0] == 31


def test_order_of_rows_does_not_matter():
    rows = counts(12.4, repeats=6)
    forward = klaro_trim.trim_code(rows)
    backward = klaro_trim.trim_code(list(reversed(rows)))
    assert forward == backward


def test_unequal_counts_in_both_orders():
    low_first = [(8, -7), (8, -7), (24, 6), (24, 6)]
    high_first = [(24, 6), (24, 6), (8, -7), (8, -7)]
    assert klaro_trim.trim_code(low_first)[0] == klaro_trim.trim_code(high_first)[0] == 17


def test_factor_of_two_in_slope_is_seen():
    _, _, slope = klaro_trim.trim_code([(0, -10), (10, -2), (20, 6)])
    assert slope == pytest.approx(0.8)
    _, _, doubled = klaro_trim.trim_code([(0, -20), (10, -4), (20, 12)])
    assert doubled == pytest.approx(1.6)


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------
def test_swapped_sign_fails():
    with pytest.raises(klaro_trim.TrimError, match="falls"):
        klaro_trim.trim_code([(8, 6), (24, -7)])


def test_out_of_range_fails():
    with pytest.raises(klaro_trim.TrimError, match="outside"):
        klaro_trim.trim_code(counts(40.0))
    with pytest.raises(klaro_trim.TrimError, match="outside"):
        klaro_trim.trim_code(counts(-8.0))


def test_one_trim_code_fails():
    with pytest.raises(klaro_trim.TrimError, match="at least two"):
        klaro_trim.trim_code([(16, 1), (16, 2)])


def test_saturated_code_fails():
    with pytest.raises(klaro_trim.TrimError, match="saturated"):
        klaro_trim.trim_code([(0, -128), (16, 2)])


@pytest.mark.parametrize("text", ["", "trim,code\n", "16,3,4\n", "16;3\n", "x,3\n", "16,\n", "40,1\n", "16,300\n"])
def test_missing_or_garbled_input_fails(text):
    with pytest.raises(klaro_trim.TrimError):
        klaro_trim.trim_code(klaro_trim.parse_counts(text))


def test_command_line(tmp_path):
    good = subprocess.run([sys.executable, str(ROOT / "trim" / "klaro_trim.py"), str(CASES / "trim_counts_known.csv")],
                          capture_output=True, text=True)
    assert good.returncode == 0
    assert "trim_code = 19" in good.stdout
    bad = tmp_path / "bad.csv"
    bad.write_text("trim,code\n8,x\n")
    failed = subprocess.run([sys.executable, str(ROOT / "trim" / "klaro_trim.py"), str(bad)], capture_output=True, text=True)
    assert failed.returncode != 0
    assert "trim_code" not in failed.stdout
    missing = subprocess.run([sys.executable, str(ROOT / "trim" / "klaro_trim.py"), str(tmp_path / "none.csv")],
                             capture_output=True, text=True)
    assert missing.returncode != 0
