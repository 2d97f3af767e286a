# ============================================================================
# test_settle.py  Tests of the start-up settling measurement
# ============================================================================
import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tb"))

import settle  # noqa: E402

STEP = 10e-9
FINAL = 40e-6


def write_trace(path, points):
    path.write_text("".join(f" {t:.6e}  {v:.6e}\n" for t, v in points))
    return str(path)


def step_trace(enter, stop=30e-6):
    """Zero until 1 us, 2 % high until enter, then exactly FINAL."""
    points = []
    for index in range(int(round(stop / STEP)) + 1):
        t = index * STEP
        if t < 1e-6:
            v = 0.0
        elif t < enter:
            v = 1.02 * FINAL
        else:
            v = FINAL
        points.append((t, v))
    return points


def exponential_trace(tau, stop=40e-6):
    return [(i * STEP, FINAL * (1 - math.exp(-i * STEP / tau)))
            for i in range(int(round(stop / STEP)) + 1)]


def run(capsys, *cases):
    argv = []
    for case in cases:
        argv += ["--case", *case]
    code = settle.main(argv)
    out = capsys.readouterr()
    figures = {}
    for line in out.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, out.err


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_settled_before_the_moment_gives_zero(tmp_path, capsys):
    trace = write_trace(tmp_path / "early.dat", step_trace(enter=3e-6))
    code, figures, _ = run(capsys, ("early", trace, "5e-6"))
    assert code == 0
    assert figures["settle_early_us"] == 0.0
    assert figures["settle_us"] == 0.0


def test_settled_three_us_after_gives_three(tmp_path, capsys):
    trace = write_trace(tmp_path / "late.dat", step_trace(enter=8e-6))
    code, figures, _ = run(capsys, ("late", trace, "5e-6"))
    assert code == 0
    assert figures["settle_late_us"] == pytest.approx(3.0, abs=0.02)


def test_exponential_matches_tau_log_hundred(tmp_path):
    tau = 1e-6
    time, value = zip(*exponential_trace(tau))
    seconds = settle.settle_time(list(time), list(value), 0.0)
    assert seconds == pytest.approx(tau * math.log(100), rel=0.01)


def test_band_is_one_percent_not_two(tmp_path):
    time, value = zip(*step_trace(enter=8e-6))
    value = list(value)
    for index, t in enumerate(time):
        if 6e-6 <= t < 8e-6:
            value[index] = 1.005 * FINAL
    assert settle.settle_time(list(time), value, 5e-6) == pytest.approx(1e-6, abs=2e-8)


def test_low_excursion_counts_like_high(tmp_path):
    time, value = zip(*step_trace(enter=8e-6))
    value = [2 * FINAL - v if 1e-6 <= t < 8e-6 else v for t, v in zip(time, value)]
    assert settle.settle_time(list(time), value, 5e-6) == pytest.approx(3e-6, abs=2e-8)


# ----------------------------------------------------------------------------
# Worst case
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("order", [("one", "three"), ("three", "one")])
def test_worst_case_in_both_orders(tmp_path, capsys, order):
    enters = {"one": 6e-6, "three": 8e-6}
    cases = [(name, write_trace(tmp_path / f"{name}.dat", step_trace(enters[name])), "5e-6")
             for name in order]
    code, figures, _ = run(capsys, *cases)
    assert code == 0
    assert figures["settle_one_us"] == pytest.approx(1.0, abs=0.02)
    assert figures["settle_three_us"] == pytest.approx(3.0, abs=0.02)
    assert figures["settle_us"] == pytest.approx(3.0, abs=0.02)


# ----------------------------------------------------------------------------
# Traces that cannot be judged
# ----------------------------------------------------------------------------
def test_missing_trace_fails(tmp_path, capsys):
    code, figures, err = run(capsys, ("gone", str(tmp_path / "gone.dat"), "1e-6"))
    assert code != 0
    assert figures == {}
    assert "gone.dat" in err


def test_garbled_trace_fails(tmp_path, capsys):
    path = tmp_path / "garbled.dat"
    path.write_text(" 0.0 1e-6\n 1e-6 nan-ish\n 2e-6 4e-5\n")
    code, figures, _ = run(capsys, ("garbled", str(path), "1e-6"))
    assert code != 0
    assert figures == {}


def test_one_bad_case_prints_no_worst(tmp_path, capsys):
    good = write_trace(tmp_path / "good.dat", step_trace(enter=3e-6))
    code, figures, _ = run(capsys, ("good", good, "5e-6"),
                           ("bad", str(tmp_path / "absent.dat"), "5e-6"))
    assert code != 0
    assert "settle_us" not in figures


def test_dead_bias_fails(tmp_path, capsys):
    trace = write_trace(tmp_path / "dead.dat", [(i * STEP, 1e-9) for i in range(3000)])
    code, figures, err = run(capsys, ("dead", trace, "5e-6"))
    assert code != 0
    assert "floor" in err


def test_trace_still_moving_fails(tmp_path):
    time, value = zip(*exponential_trace(tau=20e-6, stop=30e-6))
    with pytest.raises(settle.TraceError):
        settle.settle_time(list(time), list(value), 1e-6)


def test_moment_after_trace_fails(tmp_path):
    time, value = zip(*step_trace(enter=3e-6))
    with pytest.raises(settle.TraceError):
        settle.settle_time(list(time), list(value), 50e-6)
