# ============================================================================
# test_logic_parse.py  tests of the logic testbench figures
# ============================================================================
import importlib.util
import re
import subprocess
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "tb" / "logic.py"
SPEC = importlib.util.spec_from_file_location("klaro_logic", SCRIPT)
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)

BENCH_TEXT = """seed 69070
R1   f_p/f_n 3.0000  ideal   85.333  codes   85 to   86  mean   85.266
miss  R8   ready after 511 cycles (at 1000 ps)
R8   misses 1
failures = 3
unknown_outputs = 12
klaro_ctrl_tb.sv:136: $finish called at 32667540000 (1ps)
"""


def test_known_answer():
    assert logic.parse_figures(BENCH_TEXT) == {"failures": 3, "unknown_outputs": 12}


def test_both_orders():
    swapped = "unknown_outputs = 12\nfailures = 3\n"
    assert logic.parse_figures(swapped) == {"failures": 3, "unknown_outputs": 12}
    assert logic.parse_figures("failures = 0\nunknown_outputs = 5\n")["unknown_outputs"] == 5
    assert logic.parse_figures("unknown_outputs = 0\nfailures = 7\n")["failures"] == 7


@pytest.mark.parametrize("dropped", ["failures = 3\n", "unknown_outputs = 12\n"])
def test_missing_line_fails(dropped):
    with pytest.raises(logic.FigureError):
        logic.parse_figures(BENCH_TEXT.replace(dropped, ""))


@pytest.mark.parametrize("garbled", [
    "failures = x",
    "failures = -1",
    "failures = 2 3",
    "failures = 1.5",
    "failures =",
    "failures: 3",
    "unknown_outputs = ",
    "unknown_outputs = 0x1",
])
def test_garbled_line_fails(garbled):
    name = garbled.split()[0].rstrip(":")
    good = "failures = 3" if name == "failures" else "unknown_outputs = 12"
    with pytest.raises(logic.FigureError):
        logic.parse_figures(BENCH_TEXT.replace(good, garbled))


def test_repeated_line_fails():
    with pytest.raises(logic.FigureError):
        logic.parse_figures(BENCH_TEXT + "failures = 0\n")


def test_empty_output_fails():
    with pytest.raises(logic.FigureError):
        logic.parse_figures("")


# ============================================================================
# Command behaviour with a stand-in for iverilog and vvp
# ============================================================================
def fake_runner(compile_code=0, run_code=0, run_text=BENCH_TEXT):
    def run(command, **options):
        if command[0] == "iverilog":
            return subprocess.CompletedProcess(command, compile_code, "", "syntax error")
        return subprocess.CompletedProcess(command, run_code, run_text, "")
    return run


def test_command_prints_both_figures(capsys, monkeypatch, tmp_path):
    monkeypatch.setattr(logic, "BUILD", tmp_path)
    assert logic.main(fake_runner()) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == ["failures = 3", "unknown_outputs = 12"]
    assert len(lines) == 3 and re.fullmatch(r"cpu_s = \d+\.\d\d", lines[2])


@pytest.mark.parametrize("runner", [
    fake_runner(compile_code=1),
    fake_runner(run_code=139),
    fake_runner(run_text="failures = 0\n"),
    fake_runner(run_text=BENCH_TEXT.replace("unknown_outputs = 12", "unknown_outputs = ?")),
], ids=["compile", "crash", "missing", "garbled"])
def test_command_fails_without_figures(runner, capsys, monkeypatch, tmp_path):
    monkeypatch.setattr(logic, "BUILD", tmp_path)
    assert logic.main(runner) != 0
    assert capsys.readouterr().out == ""
