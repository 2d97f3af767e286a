# ============================================================================
# test_conv.py  tests of the conv bench's sessions and figures
# ============================================================================
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "tests" / "cases" / "deck_cells.spice"
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "model"))

import conv  # noqa: E402
import klaro_model  # noqa: E402


# ----------------------------------------------------------------------------
# Sessions
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("temperature, count", [(27.0, 8), (0.0, 6), (100.0, 6)])
def test_every_input_and_temperature_once(temperature, count):
    found = conv.sessions(temperature)
    pairs = [(ve, t) for ve, t, _ in found]
    assert len(found) == count
    assert len(set(pairs)) == len(pairs)
    wanted = {(-60, temperature), (0, temperature), (50, temperature), (50, 0), (50, 50), (50, 100), (0, 0), (0, 100)}
    assert set(pairs) == wanted


@pytest.mark.parametrize("temperature", [27.0, 0.0, 100.0])
def test_only_the_hot_session_at_50_mv_converts_twice(temperature):
    twice = [(ve, t) for ve, t, conversions in conv.sessions(temperature) if conversions == 2]
    assert twice == [(50, 100)]
    assert all(conversions == 1 for ve, t, conversions in conv.sessions(temperature) if (ve, t) != (50, 100))


def test_agreement_adds_the_fine_and_block_sessions_at_the_ends():
    names = [name for name, _ in conv.tasks("/work", "/h/header.spice", str(CELLS), 27.0, True)]
    assert names[0] == "fine_p20mv_27c"
    assert names[1] == "conversion_p50mv_100c"
    assert [name for name in names if name.startswith("model_")] == names[9:]
    assert names[9:] == ["model_0c", "model_25c", "model_27c", "model_50c", "model_75c", "model_100c"]
    assert len(names) == 15


@pytest.mark.parametrize("temperature", [0.0, 100.0, 27.0])
def test_no_fine_or_block_session_without_agreement(temperature):
    names = [name for name, _ in conv.tasks("/work", "/h/header.spice", str(CELLS), temperature, False)]
    assert names[0] == "conversion_p50mv_100c"
    assert all(name.startswith("conversion_") for name in names)
    assert len(names) == len(conv.sessions(temperature))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def session(code, time_us=7.0, ratio=None, **extra):
    return {"code": code, "time_us": time_us, "ratio_counts": float(code) if ratio is None else ratio, **extra}


def corner_points(temperature=27.0):
    points = {
        (-60, temperature): session(-54, 7.1),
        (0, temperature): session(0, 9.0, idd_analog_ua=82.6),
        (50, temperature): session(47, 7.4),
        (50, 0.0): session(47, 7.3, 46.8),
        (50, 50.0): session(47, 7.4, 47.1),
        (50, 100.0): session(48, 7.6, 47.4, code_next=48),
        (0, 0.0): session(0, 8.4),
        (0, 100.0): session(0, 9.6),
    }
    return points


def test_known_figures():
    found = conv.figures(corner_points(), 27.0)
    assert {name: found[name] for name in ("count_m60", "count_0", "count_p50", "step_min", "span_counts")} == \
        {"count_m60": -54, "count_0": 0, "count_p50": 47, "step_min": 47, "span_counts": 101}
    assert (found["code_0c"], found["code_50c"], found["code_100c"], found["code_next_100c"]) == (47, 47, 48, 48)
    assert found["count_change"] == 1
    assert found["ratio_change_counts"] == pytest.approx(0.6)
    assert found["wake_code_step"] == 0
    assert (found["time_us_0c"], found["time_us_100c"], found["time_us"]) == (8.4, 9.6, 9.6)
    assert found["idd_analog_ua"] == pytest.approx(82.6)
    assert found["idd_ua"] == pytest.approx(162.6)


def test_corner_at_its_own_end_reads_its_sessions():
    points = corner_points(100.0)
    points[(0, 100.0)] = session(0, 9.6, idd_analog_ua=70.0)
    points[(50, 100.0)] = session(44, 7.6, 44.1, code_next=45)
    found = conv.figures(points, 100.0)
    assert (found["count_p50"], found["code_100c"], found["wake_code_step"]) == (44, 44, 1)
    assert found["idd_ua"] == pytest.approx(150.0)


@pytest.mark.parametrize("cold, hot", [(10.4, 9.6), (9.6, 10.4)])
def test_slower_end_in_both_orders(cold, hot):
    found = conv.figures(corner_points() | {(0, 0.0): session(0, cold), (0, 100.0): session(0, hot)}, 27.0)
    assert found["time_us"] == 10.4
    assert (found["time_us_0c"], found["time_us_100c"]) == (cold, hot)


def test_smaller_step_in_both_orders():
    low = conv.figures(corner_points() | {(-60, 27.0): session(-50), (50, 27.0): session(40)}, 27.0)
    high = conv.figures(corner_points() | {(-60, 27.0): session(-40), (50, 27.0): session(50)}, 27.0)
    assert (low["step_min"], high["step_min"]) == (40, 40)
    assert conv.figures(corner_points() | {(-60, 27.0): session(-5), (0, 27.0): session(-8, idd_analog_ua=80.0)},
                        27.0)["step_min"] == -3


@pytest.mark.parametrize("codes, spread", [((45, 47, 48), 3), ((48, 47, 45), 3), ((47, 44, 46), 3)])
def test_count_change_in_every_order(codes, spread):
    points = corner_points()
    for temperature, code in zip((0.0, 50.0, 100.0), codes):
        points[(50, temperature)] = session(code, code_next=code + 2)
    found = conv.figures(points, 27.0)
    assert found["count_change"] == spread
    assert found["wake_code_step"] == 2


def test_wake_step_in_both_orders():
    assert conv.wake_code_step({"code": 46, "code_next": 48}) == 2
    assert conv.wake_code_step({"code": 48, "code_next": 46}) == 2


@pytest.mark.parametrize("dropped", [(-60, 27.0), (0, 27.0), (50, 27.0), (50, 0.0), (50, 50.0), (50, 100.0),
                                     (0, 0.0), (0, 100.0)])
def test_a_missing_session_fails(dropped):
    points = corner_points()
    del points[dropped]
    with pytest.raises(RuntimeError, match="no conversion"):
        conv.figures(points, 27.0)


@pytest.mark.parametrize("change", [
    {(50, 100.0): session(48)},
    {(0, 27.0): session(0)},
    {(0, 27.0): session(0, idd_analog_ua=-82.6)},
])
def test_a_session_without_its_second_code_or_current_fails(change):
    with pytest.raises(RuntimeError):
        conv.figures(corner_points() | change, 27.0)


def test_printed_counts_are_whole():
    assert conv.printed("count_change", 2) == "count_change = 2"
    assert conv.printed("time_us", 9.00002) == "time_us = 9.0000"


# ----------------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------------
def test_count_error_in_both_orders():
    transistors = {-60: -54, 0: 0, 50: 46}
    assert conv.count_error({-60: -51.5, 0: 0.2, 50: 46.4}, transistors) == pytest.approx(2.5)
    assert conv.count_error({-60: -54.2, 0: 0.2, 50: 48.5}, transistors) == pytest.approx(2.5)
    with pytest.raises(RuntimeError):
        conv.count_error({-60: -54, 0: 0}, transistors)


def test_agreement_against_the_model():
    parameters = json.loads((ROOT / "tests" / "cases" / "model" / "parameters_tt.json").read_text())
    model = klaro_model.Model(parameters)
    codes = {ve: round(model.mean_code(ve, 27.0)) for ve in (-60, 0, 50)}
    codes[50] += 3
    fine = round(model.mean_code(20, 27.0, m=klaro_model.FINE_M)) - 5
    found = conv.agreement(model, 27.0, codes, fine)
    assert found["count_error"] == pytest.approx(abs(model.mean_code(50, 27.0) - codes[50]))
    assert 2.5 <= found["count_error"] <= 3.5
    assert 4.5 <= found["fine_count_error"] <= 5.5
    assert found["count_fine_p20"] == fine


# ----------------------------------------------------------------------------
# Whole bench through a stand-in ngspice
# ----------------------------------------------------------------------------
# It answers each deck with a code of about 0.9 counts per mV, a second code
# where the deck converts twice, and a supply current where the input is 0.
FAKE = f"""#!{sys.executable}
import re, sys
from pathlib import Path

deck = Path(sys.argv[2]).read_text()
if "garbled" in deck:
    print("code = forty")
    sys.exit(0)
ve = float(re.search(r"(?m)^\\.param ve = (\\S+)$", deck)[1]) * 1000
temperature = float(re.search(r"(?m)^\\.temp (\\S+)$", deck)[1])
conversions = int(re.search(r"(?m)^\\.csparam conversions = (\\d+)$", deck)[1])
code = round(0.9 * ve) + (1 if temperature > 60 and ve > 0 else 0)
print(f"code = {{code}}")
print(f"time_us = {{9.0 + temperature / 100 - abs(ve) / 50:.4f}}")
print(f"ratio_counts = {{0.9 * ve:.4f}}")
if conversions > 1:
    print(f"code_next = {{code}}")
if ve == 0:
    print("idd_analog_ua = 82.6")
"""


@pytest.fixture
def bench(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text(FAKE)
    (tools / "ngspice").chmod(0o755)
    work = tmp_path / "work"
    work.mkdir()
    environment = {"PATH": f"{tools}:/usr/bin:/bin", "SIGNOFF_DIR": str(work), "SIGNOFF_HEADER": "/h/header.spice",
                   "SIGNOFF_NETLIST": str(CELLS), "SIGNOFF_CORNER": "ss_cold", "SIGNOFF_TEMP": "0",
                   "SIGNOFF_VDD": "1.08", "KLARO_JOBS": "2"}

    def run(**changes):
        return subprocess.run([sys.executable, str(ROOT / "tb" / "conv.py")], env=environment | changes,
                              capture_output=True, text=True, cwd=ROOT)

    return run, work


def figure_lines(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_bench_runs_each_session_once_and_prints_every_figure(bench):
    run, work = bench
    done = run()
    assert done.returncode == 0, done.stderr
    decks = sorted(path.name for path in work.glob("*.sp"))
    assert decks == sorted(f"conversion_{tag}.sp" for tag in
                           ("m60mv_0c", "0mv_0c", "p50mv_0c", "p50mv_50c", "p50mv_100c", "0mv_100c"))
    found = figure_lines(done.stdout)
    assert (found["count_m60"], found["count_0"], found["count_p50"]) == ("-54", "0", "45")
    assert (found["count_change"], found["wake_code_step"]) == ("1", "0")
    assert (found["time_us_0c"], found["time_us_100c"], found["time_us"]) == ("9.0000", "10.0000", "10.0000")
    assert found["idd_ua"] == "162.6000"
    assert "count_error" not in found and "fine_count_error" not in found
    assert done.stdout.count("conv: ") == 6
    assert list(found)[-1] == "cpu_s"


def test_a_garbled_session_fails_the_bench_and_is_named(bench, tmp_path):
    run, work = bench
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS.read_text() + "* garbled\n")
    done = run(SIGNOFF_NETLIST=str(cells))
    assert done.returncode == 1
    assert "conv: session conversion_" in done.stderr and "failed" in done.stderr
    assert "count_change" not in done.stdout


def test_a_missing_ngspice_fails_the_bench(bench):
    run, _ = bench
    done = run(PATH="/nonexistent")
    assert done.returncode == 1
    assert "ngspice did not start" in done.stderr
