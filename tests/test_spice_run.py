# ============================================================================
# test_spice_run.py  tests of the ngspice run helper and its callers
# ============================================================================
import functools
import os
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "tests" / "cases" / "deck_cells.spice"
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "tables"))

import conversion  # noqa: E402
import crossings  # noqa: E402
import spice_run  # noqa: E402
import trim_bench  # noqa: E402

# A stand-in for ngspice. It records its arguments and folder, checks that the
# deck exists, and answers with the text and exit code that the test left in
# answer.txt and code.txt beside itself.
FAKE = f"""#!{sys.executable}
import os, sys
from pathlib import Path

here = Path(__file__).parent
(here / "called.txt").write_text(" ".join(sys.argv[1:]) + "\\n" + os.getcwd() + "\\n")
assert sys.argv[1] == "-b" and Path(sys.argv[2]).is_file()
sys.stdout.write((here / "answer.txt").read_text())
sys.stderr.write((here / "stderr.txt").read_text())
sys.exit(int((here / "code.txt").read_text()))
"""


@pytest.fixture
def ngspice(tmp_path, monkeypatch):
    """Put the stand-in first on PATH, and return a function that sets its answer."""
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(FAKE)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")

    def answer(text, code=0, stderr="stderr line\n"):
        (tools / "answer.txt").write_text(text)
        (tools / "code.txt").write_text(str(code))
        (tools / "stderr.txt").write_text(stderr)
        return tools

    return answer


@pytest.fixture
def work(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    return folder


# ----------------------------------------------------------------------------
# Helper
# ----------------------------------------------------------------------------
def test_writes_deck_runs_in_folder_and_keeps_log(ngspice, work):
    tools = ngspice("time_us = 12.5\n")
    done = spice_run.run(work, "timing", "* title\n.end\n")
    assert (work / "timing.sp").read_text() == "* title\n.end\n"
    assert done.returncode == 0
    assert done.stdout == "time_us = 12.5\n"
    assert (work / "timing.log").read_text() == "time_us = 12.5\nstderr line\n"
    arguments, folder = (tools / "called.txt").read_text().splitlines()
    assert arguments == f"-b {work / 'timing.sp'}"
    assert Path(folder) == work


def test_exit_code_is_returned(ngspice, work):
    ngspice("time_us = 12.5\n", code=1)
    assert spice_run.run(work, "timing", "* title\n").returncode == 1


def test_missing_ngspice_fails(work, monkeypatch, tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(RuntimeError):
        spice_run.run(work, "timing", "* title\n")


def test_children_cpu_time_counts_a_finished_child():
    before = spice_run.children_cpu_s()
    subprocess.run([sys.executable, "-c", "sum(range(3_000_000))"], check=True)
    assert spice_run.children_cpu_s() > before


# ----------------------------------------------------------------------------
# Iteration limit at a stop
# ----------------------------------------------------------------------------
# A conversion at Ve = 0, tt and 100 C, where gmin stepping found the
# operating point and the first pause prints the stale iteration message.
STOP_LOG = (ROOT / "tests" / "cases" / "spice_log_timing_100c.txt").read_text()
STALE = "doAnalyses: Too many iterations without convergence\n"


def test_iteration_limit_at_a_stop_passes():
    spice_run.check_log(STOP_LOG, 0)


def test_iteration_limit_on_stderr_after_stdout_passes(ngspice, work):
    # the command benches check stdout and stderr joined, not interleaved
    stderr = ("4 : condition met: stop  when time > 1.3e-05 when v(valid) > 0.5\n" + STALE
              + "\ntran simulation interrupted\n5 : condition met: stop  when time > 2.14512e-05\n"
              "doAnalyses: pause requested\n\nsimulation interrupted\n")
    ngspice("Initial Transient Solution\ntime_us = 9.39908\n", stderr=stderr)
    done = spice_run.run(work, "timing", "* title\n")
    spice_run.check_log(done.stdout + done.stderr, done.returncode)


@pytest.mark.parametrize("old, new", [
    ("tran simulation interrupted", "tran simulation(s) aborted"),
    ("4 : condition met: stop  when time > 1.3e-05 when v(valid) > 0.5\n", ""),
    ("Note: Dynamic gmin stepping completed\n", "Note: Dynamic gmin stepping completed\n" + STALE),
    ("tran simulation interrupted\n", ""),
    ("cpu_s = 239.86\n", "cpu_s = 239.86\n" + STALE),
])
def test_iteration_limit_away_from_a_stop_fails(old, new):
    assert old in STOP_LOG
    with pytest.raises(RuntimeError, match="iteration limit"):
        spice_run.check_log(STOP_LOG.replace(old, new), 0)


def test_iteration_limit_is_matched_in_any_case():
    with pytest.raises(RuntimeError, match="iteration limit"):
        spice_run.check_log("dc sweep: TOO MANY ITERATIONS WITHOUT CONVERGENCE\ntime_us = 9.4\n", 0)


# ----------------------------------------------------------------------------
# Callers through the stand-in
# ----------------------------------------------------------------------------
POINT = "code = 46\ntime_us = 6.04\nratio_counts = 45.9821\n"


def convert(work, temperature, conversions=1):
    name = conversion.session_name(50, temperature)
    return conversion.run(work, name, "/h/header.spice", CELLS, 50, temperature, conversions)


def test_conversion_known_answer(ngspice, work):
    ngspice(POINT)
    point = convert(work, 50)
    assert (point["code"], point["ratio_counts"]) == (46, pytest.approx(45.9821))
    deck = conversion.deck("/h/header.spice", CELLS, 50, 50, 1)
    assert (work / "conversion_p50mv_50c.sp").read_text() == deck
    assert (work / "conversion_p50mv_50c.log").exists()


def test_conversion_twice(ngspice, work):
    ngspice(POINT + "code_next = 47\n")
    point = convert(work, 100, 2)
    assert (point["code"], point["code_next"]) == (46, 47)
    assert ".csparam conversions = 2" in (work / "conversion_p50mv_100c.sp").read_text()


@pytest.mark.parametrize("text, code", [(POINT, 1), ("code = 46\n", 0)])
def test_conversion_failure(ngspice, work, text, code):
    ngspice(text, code)
    with pytest.raises(RuntimeError):
        convert(work, 50)


def test_conversion_error_on_stderr_fails(ngspice, work):
    # ngspice prints its errors on stderr and may still exit 0
    ngspice(POINT, stderr="Error: no such vector v(xklaro.clk_p)\n")
    with pytest.raises(RuntimeError, match="error"):
        convert(work, 50)


TRIM_LOG = """\
pair -2.0 19.0e-6 21.0e-6
pair 2.0 21.4e-6 18.6e-6
ring 0 16 2.05e7 2.05e7
"""


def test_trim_session_known_answer(ngspice, work, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/h/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/h/cells.spice")
    ngspice(TRIM_LOG)
    pair, rings = trim_bench.simulate(work, "residual", [(0.0, 16)])
    assert pair == pytest.approx(-1.0 / 3.0)
    assert rings == {(0.0, 16): (2.05e7, 2.05e7)}
    assert (work / "residual.sp").read_text() == trim_bench.deck("/h/header.spice", "/h/cells.spice", [(0.0, 16)])
    assert (work / "residual.log").exists()


def test_trim_session_exit_code_fails(ngspice, work, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/h/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/h/cells.spice")
    ngspice(TRIM_LOG, code=1)
    with pytest.raises(RuntimeError):
        trim_bench.simulate(work, "residual", [(0.0, 16)])


def test_crossing_deck_known_answer(ngspice, work):
    ngspice("pm_deg = 73.2426\ntail_margin_mv = 273.513\ncpu_s = 0.4\n")
    (work / "cells.spice").write_text(CELLS.read_text())
    row = crossings.run_deck(work, work / "header.spice", work / "cells.spice", "loop")
    assert row == {"pm_deg": pytest.approx(73.2426), "tail_margin_mv": pytest.approx(273.513)}
    lines = (work / "loop.sp").read_text().splitlines()
    assert lines[0].startswith("*")
    assert lines[1:3] == [f".include {work / 'header.spice'}", f".include {work / 'cells.spice'}"]
    assert "$ROOT" not in "\n".join(lines)


def test_crossing_deck_exit_code_fails(ngspice, work):
    ngspice("pm_deg = 73.2426\ntail_margin_mv = 273.513\n", code=1)
    (work / "cells.spice").write_text(CELLS.read_text())
    row = crossings.run_deck(work, work / "header.spice", work / "cells.spice", "loop")
    assert row == {"pm_deg": "failed", "tail_margin_mv": "failed"}


# ----------------------------------------------------------------------------
# Command bench wrapper
# ----------------------------------------------------------------------------
def test_command_bench_prints_cpu_after_the_figures(capsys):
    def main():
        print("count_change = 1")
        return 0

    with pytest.raises(SystemExit) as ended:
        spice_run.command_bench("drift", main)
    assert ended.value.code == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "count_change = 1" and lines[1].startswith("cpu_s = ")


@pytest.mark.parametrize("error", [RuntimeError("ngspice exited with 1"), KeyError("SIGNOFF_DIR"), ValueError("x")])
def test_command_bench_failure_exits_1_without_figures(capsys, error):
    def main():
        raise error

    with pytest.raises(SystemExit) as ended:
        spice_run.command_bench("drift", main)
    assert ended.value.code == 1
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.startswith("drift: ")


# ----------------------------------------------------------------------------
# Sessions side by side
# ----------------------------------------------------------------------------
def test_session_jobs(monkeypatch):
    monkeypatch.delenv("KLARO_JOBS", raising=False)
    assert spice_run.session_jobs(2) == min(2, os.cpu_count())
    assert spice_run.session_jobs(500) == os.cpu_count()
    monkeypatch.setenv("KLARO_JOBS", "3")
    assert spice_run.session_jobs(7) == 3
    assert spice_run.session_jobs(2) == 2
    assert spice_run.session_jobs(7, None) == min(7, os.cpu_count())


@pytest.mark.parametrize("text", ["0", "-2", "two", "1.5"])
def test_bad_session_jobs_fail(monkeypatch, text):
    monkeypatch.setenv("KLARO_JOBS", text)
    with pytest.raises(RuntimeError, match="KLARO_JOBS"):
        spice_run.session_jobs(7)


def test_side_by_side_holds_the_count_and_reports_each_session(monkeypatch):
    monkeypatch.setenv("KLARO_JOBS", "2")
    lock = threading.Lock()
    running, highest, reported = [0], [0], []

    def task(value):
        with lock:
            running[0] += 1
            highest[0] = max(highest[0], running[0])
        time.sleep(0.02)
        with lock:
            running[0] -= 1
        return value * 10

    tasks = [(f"s{index}", functools.partial(task, index)) for index in range(6)]
    results = spice_run.side_by_side(tasks, lambda name, result: reported.append((name, result)))
    assert results == {f"s{index}": index * 10 for index in range(6)}
    assert list(results) == [f"s{index}" for index in range(6)]
    assert sorted(reported) == sorted(results.items())
    assert highest[0] == 2


def test_side_by_side_starts_in_the_order_given(monkeypatch):
    monkeypatch.setenv("KLARO_JOBS", "1")
    started = []
    tasks = [(name, functools.partial(started.append, name)) for name in ("long", "short", "block")]
    spice_run.side_by_side(tasks)
    assert started == ["long", "short", "block"]


def test_a_failed_session_is_named_and_stops_the_rest(monkeypatch):
    monkeypatch.setenv("KLARO_JOBS", "1")
    started = []

    def task(name):
        started.append(name)
        if name == "conversion_0mv_100c":
            raise RuntimeError("ngspice exited with 1")
        return name

    tasks = [(name, functools.partial(task, name)) for name in ("conversion_m60mv_27c", "conversion_0mv_100c", "model_0c")]
    with pytest.raises(RuntimeError, match="session conversion_0mv_100c failed: ngspice exited with 1"):
        spice_run.side_by_side(tasks)
    assert started == ["conversion_m60mv_27c", "conversion_0mv_100c"]


def test_sessions_named_twice_fail():
    with pytest.raises(RuntimeError, match="named twice"):
        spice_run.side_by_side([("a", lambda: 1), ("a", lambda: 2)])

