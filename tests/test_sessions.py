# ============================================================================
# test_sessions.py  tests of the sessions that benches of one sign-off run share
# ============================================================================
import json
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

import conv  # noqa: E402
import conversion  # noqa: E402
import drift  # noqa: E402
import spice_run  # noqa: E402
import supply  # noqa: E402
import timing  # noqa: E402


@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    """A sign-off run's folder with two bench folders, SIGNOFF_DIR on the first."""
    run = tmp_path / "klaro"
    first, second = run / "spec" / "conv" / "tt", run / "spec" / "agree" / "tt"
    first.mkdir(parents=True)
    second.mkdir(parents=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(first))
    return run, first, second


@pytest.fixture
def simulated(monkeypatch):
    """Stand in for ngspice: count the runs, take a moment, and answer with the deck's ve line."""
    runs = []

    def simulate(folder, name, text, first=False):
        runs.append((Path(folder), name))
        time.sleep(0.2)
        ve = next(line for line in text.splitlines() if line.startswith(".param ve"))
        (Path(folder) / "noise.txt").write_text(f"{name} in {Path(folder).parent.name}\n")
        (Path(folder) / f"{name}.sp").write_text(text)
        return subprocess.CompletedProcess(["ngspice"], 0, f"{ve}\ncode = 1\n", "")

    monkeypatch.setattr(spice_run, "simulate", simulate)
    return runs


def write(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Where the store is
# ----------------------------------------------------------------------------
def test_no_store_outside_a_signoff_run(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert spice_run.session_store() is None
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "build" / "sweep"))
    assert spice_run.session_store() is None


def test_store_is_in_the_run_folder(signoff_run):
    run, _, _ = signoff_run
    assert spice_run.session_store() == run.resolve() / "sessions"


# ----------------------------------------------------------------------------
# Keys
# ----------------------------------------------------------------------------
def test_equal_decks_with_other_titles_comments_and_file_names_share_a_key(tmp_path):
    one, two = tmp_path / "one", tmp_path / "two"
    one.mkdir()
    two.mkdir()
    write(one, "header.spice", "* tt\n.temp 27\n")
    write(two, "head.spice", "* the cells of bench agree\n\n.temp 27\n")
    first = f"* conv\n.include {one / 'header.spice'}\nvin a 0 0.25\n"
    second = f"* agree\n* a comment\n.include {two / 'head.spice'}\n  vin a 0 0.25\n"
    assert spice_run.session_key(first, one) == spice_run.session_key(second, two)


@pytest.mark.parametrize("change", [("0.25", "0.30"), (".temp 27", ".temp 0")])
def test_a_changed_line_in_the_deck_or_an_include_changes_the_key(tmp_path, change):
    write(tmp_path, "header.spice", ".temp 27\n")
    deck = f"* title\n.include {tmp_path / 'header.spice'}\nvin a 0 0.25\n"
    before = spice_run.session_key(deck, tmp_path)
    old, new = change
    if old in deck:
        deck = deck.replace(old, new)
    else:
        write(tmp_path, "header.spice", f"{new}\n")
    assert spice_run.session_key(deck, tmp_path) != before


def test_a_relative_include_is_read_from_the_deck_folder(tmp_path):
    write(tmp_path, "cells.spice", "r1 a 0 1k\n")
    assert spice_run.expanded(".include cells.spice\n", tmp_path) == ["r1 a 0 1k"]


def test_a_missing_include_fails(tmp_path):
    with pytest.raises(RuntimeError, match="cannot read"):
        spice_run.session_key(f"* title\n.include {tmp_path / 'absent.spice'}\n", tmp_path)


def test_an_include_of_itself_fails(tmp_path):
    write(tmp_path, "loop.spice", f".include {tmp_path / 'loop.spice'}\n")
    with pytest.raises(RuntimeError, match="includes itself"):
        spice_run.session_key(f"* title\n.include {tmp_path / 'loop.spice'}\n", tmp_path)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
DECK = "* title\n.param ve = 0.05\n.end\n"
WRITES = "* title\n.param ve = 0.05\n.control\nwrdata noise.txt v(a)\n.endc\n.end\n"


def test_the_second_bench_takes_the_first_run(signoff_run, simulated):
    _, first, second = signoff_run
    done = spice_run.run(first, "conversion_p50mv", WRITES)
    taken = spice_run.run(second, "conversion_p50mv", WRITES.replace("title", "other title"))
    assert simulated == [(first, "conversion_p50mv")]
    assert (taken.stdout, taken.returncode) == (done.stdout, 0)
    assert (second / "noise.txt").read_text() == "conversion_p50mv in conv\n"
    log = (second / "conversion_p50mv.log").read_text()
    assert log.splitlines()[0] == f"* taken from the run of the same deck {first / 'conversion_p50mv.sp'}"
    assert log.endswith(done.stdout)
    assert (second / "conversion_p50mv.sp").read_text() == WRITES.replace("title", "other title")


def test_the_files_that_a_deck_writes_are_read_from_its_wrdata_lines():
    assert spice_run.written(WRITES) == ["noise.txt"]
    assert spice_run.written("* title\n  WRDATA input_noise.txt inoise_spectrum\n") == ["input_noise.txt"]
    assert spice_run.written(DECK) == []


def test_other_decks_run_apart(signoff_run, simulated):
    _, first, second = signoff_run
    spice_run.run(first, "conversion_p50mv", DECK)
    spice_run.run(second, "conversion_p50mv", DECK.replace("0.05", "-0.06"))
    assert simulated == [(first, "conversion_p50mv"), (second, "conversion_p50mv")]


def test_benches_at_the_same_moment_run_once(signoff_run, simulated):
    _, first, second = signoff_run
    found = {}
    threads = [threading.Thread(target=lambda folder=folder: found.update({folder: spice_run.run(folder, "s", DECK)}))
               for folder in (first, second, first.parent)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert len(simulated) == 1
    assert len({done.stdout for done in found.values()}) == 1 and len(found) == 3


def test_an_output_that_the_run_left_out_fails(signoff_run, simulated):
    _, first, second = signoff_run
    stage = WRITES.replace("noise.txt", "stage_noise.txt")
    spice_run.run(first, "s", stage)
    with pytest.raises(RuntimeError, match="left no stage_noise.txt"):
        spice_run.run(second, "s", stage)


def test_a_failed_run_fails_the_bench_that_waits(signoff_run, monkeypatch):
    _, first, second = signoff_run

    def broken(*_):
        raise RuntimeError("ngspice did not start")

    monkeypatch.setattr(spice_run, "simulate", broken)
    with pytest.raises(RuntimeError, match="did not start"):
        spice_run.run(first, "s", DECK)
    with pytest.raises(RuntimeError, match="failed: RuntimeError: ngspice did not start"):
        spice_run.run(second, "s", DECK)


def test_an_owner_that_ended_without_a_result_fails_the_bench_that_waits(signoff_run, simulated):
    _, _, second = signoff_run
    ended = subprocess.run([sys.executable, "-c", "import os; print(os.getpid())"], capture_output=True, text=True)
    entry = spice_run.session_store() / spice_run.session_key(DECK, second)
    entry.mkdir(parents=True)
    (entry / "owner.json").write_text(json.dumps({"pid": int(ended.stdout), "deck": "/gone/s.sp"}))
    with pytest.raises(RuntimeError, match="ended without a result"):
        spice_run.run(second, "s", DECK)
    assert simulated == []


# ----------------------------------------------------------------------------
# Benches that meet
# ----------------------------------------------------------------------------
def test_conv_and_timing_state_the_temperature_so_their_decks_meet(signoff_run, monkeypatch, tmp_path):
    _, first, _ = signoff_run
    cells = ROOT / "tests" / "cases" / "deck_cells.spice"
    calls = []
    monkeypatch.setattr(conversion, "run", lambda *args, **kw: calls.append(args) or
                        {"code": 0, "time_us": 7.5, "ratio_counts": 0.1})
    monkeypatch.setenv("SIGNOFF_HEADER", "/h/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.setenv("SIGNOFF_TEMP", "0")
    assert timing.main() == 0
    assert conv.main() == 0
    timing_call = calls[0]
    conv_call = next(call for call in calls[1:] if call[4] == 0)
    assert timing_call[1] == conv_call[1] == "conversion_0mv"
    assert timing_call[2:6] == conv_call[2:6] == ("/h/header.spice", str(cells), 0, 0.0)
    deck = conversion.deck(*timing_call[2:])
    assert deck == conversion.deck(*conv_call[2:])
    assert ".temp 0" in deck.splitlines()


def test_conv_at_the_wake_temperature_converts_twice_like_drift(signoff_run, monkeypatch):
    cells = ROOT / "tests" / "cases" / "deck_cells.spice"
    assert conv.conversions(50, 100.0) == 2
    assert conv.conversions(50, 27.0) == conv.conversions(0, 100.0) == conv.conversions(-60, 100.0) == 1
    # the drift bench's wake session and conv's session at +50 mV, 100 C are one deck
    ours = conversion.deck("/h/header.spice", cells, 50, 100.0, conv.conversions(50, 100.0))
    theirs = conversion.deck("/h/header.spice", cells, drift.VE_MV, drift.WAKE_TEMPERATURE, 2)
    assert ours == theirs


def test_supply_adds_the_controller_allowance():
    assert supply.figures({"idd_analog_ua": 82.6, "code": 0}) == {"idd_analog_ua": 82.6, "idd_ua": 162.6}


@pytest.mark.parametrize("point", [{"code": 0}, {"idd_analog_ua": -82.6}, {"idd_analog_ua": 0.0}])
def test_supply_without_a_drawn_current_fails(point):
    with pytest.raises(RuntimeError):
        supply.figures(point)


def test_supply_shares_the_conversion_at_0_mv(signoff_run, monkeypatch):
    calls = []
    monkeypatch.setattr(conversion, "run", lambda *args, **kw: calls.append(args) or
                        {"code": 0, "time_us": 7.5, "ratio_counts": 0.1, "idd_analog_ua": 82.6})
    monkeypatch.setenv("SIGNOFF_HEADER", "/h/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/h/cells.spice")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert supply.main() == 0
    assert calls[0][1:] == ("conversion_0mv", "/h/header.spice", "/h/cells.spice", 0, 27.0)


def test_fine_timing_runs_the_timing_conversion_in_the_fine_mode(tmp_path, monkeypatch):
    # a stand-in ngspice that answers with one fine session's figures
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(f"#!{sys.executable}\nprint('code = 45\\ntime_us = 40.1234\\nratio_counts = 44.3436')\n")
    fake.chmod(0o755)
    work = tmp_path / "work"
    work.mkdir()
    environment = {"PATH": f"{tools}:/usr/bin:/bin", "SIGNOFF_DIR": str(work), "SIGNOFF_TEMP": "100",
                   "SIGNOFF_HEADER": "/h/header.spice",
                   "SIGNOFF_NETLIST": str(ROOT / "tests" / "cases" / "deck_cells.spice")}
    done = subprocess.run([sys.executable, str(ROOT / "tb" / "fine_timing.py")], env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[:3] == ["code = 45", "ratio_counts = 44.3436", "time_us = 40.1234"]
    assert done.stdout.splitlines()[3].startswith("cpu_s = ")
    deck = (work / "fine_timing.sp").read_text().splitlines()
    assert ".csparam stop_count = 512" in deck and ".temp 100" in deck
