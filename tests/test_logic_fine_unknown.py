# ============================================================================
# test_logic_fine_unknown.py  unknown fine at an accepted start
# ============================================================================
import importlib.util
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tb" / "logic.py"
SPEC = importlib.util.spec_from_file_location("klaro_logic", SCRIPT)
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)

BENCH = ROOT / "tb" / "klaro_ctrl_tb.sv"
DESIGN = ROOT / "rtl" / "klaro_ctrl.sv"

# The start of the fine conversion that abort_by_reset aborts
RESET_ABORT_START = """\
        pulse_start();
        repeat (earliest + $urandom % spread) @(negedge clk);
        #($urandom % (2 * CLK_HALF));
"""
UNKNOWN_START = """\
        fine = 1'bx;
        pulse_start();
        fine = mode;
        repeat (earliest + $urandom % spread) @(negedge clk);
        #($urandom % (2 * CLK_HALF));
"""


def replace_once(text, old, new):
    assert text.count(old) == 1, f"expected exactly one {old.strip()!r} in the testbench"
    return text.replace(old, new)


def only_f5(text):
    """The bench with every case between the reset section and F5 removed."""
    first = '        section = "R1";\n'
    last = '        section = "F5";\n'
    for anchor in (first, last):
        assert text.count(anchor) == 1, f"expected exactly one {anchor.strip()!r} in the testbench"
    begin = text.index(first)
    end = text.index(last)
    assert begin < end
    return text[:begin] + text[end:]


def run_bench(folder, text):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH, so the testbench cannot be run"
    bench = folder / BENCH.name
    image = folder / f"{logic.TOP}.vvp"
    bench.write_text(text)
    subprocess.run(["iverilog", "-g2012", "-s", logic.TOP, "-o", str(image), str(DESIGN), str(bench)],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(image), "+seed=1"],
                          check=True, capture_output=True, text=True, timeout=300)
    return logic.parse_figures(done.stdout)


# ============================================================================
# F5 alone, with and without the unknown start
# ============================================================================
def test_known_fine_reads_clean(tmp_path):
    figures = run_bench(tmp_path, only_f5(BENCH.read_text()))
    assert figures == {"failures": 0, "unknown_outputs": 0}


def test_unknown_fine_at_start_is_counted(tmp_path):
    text = replace_once(only_f5(BENCH.read_text()), RESET_ABORT_START, UNKNOWN_START)
    figures = run_bench(tmp_path, text)
    assert figures["unknown_outputs"] >= 1
