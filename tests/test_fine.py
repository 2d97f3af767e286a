# ============================================================================
# test_fine.py  fine bench figures on stand-in ring clocks
# ============================================================================
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tb" / "fine.spice"
PERIOD_N = 50e-9
FIGURES = ("fine_ratio_m20", "fine_ratio_p20", "fine_span_counts", "fine_ratio_p20_0c",
           "fine_ratio_p20_50c", "fine_ratio_p20_100c", "fine_drift_counts")

# Sine clocks stand in for the restorer outputs. ring_n keeps 50 ns, and
# ring_p runs 8 % faster at +20 mV, with a slope and a bow over temperature.
CLOCK_P = ("bclk_p clk_p 0 v = 0.6 + 0.6*sin(2*pi*time/({period}*(1 - 4*{{ve}}"
           " + {slope}*(temper - 27) + {bow}*(temper - 50)*(temper - 50))))")
CLOCK_N = "bclk_n clk_n 0 v = 0.6 + 0.6*sin(2*pi*time/{period})"
VBE = "bvbe vbe 0 v = 0.78 - 1.4m*temper"


def control_block():
    text = DECK.read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def run_deck(folder, corner_temp=27, slope=1e-4, bow=0.0, clock_n=CLOCK_N, vbe=VBE):
    """Exit code, figures and log of the bench's control block on the stand-in clocks."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH, so the fine bench cannot be checked"
    lines = [
        "* fine bench on stand-in ring clocks",
        ".param ve = 0.02",
        ".param vdd = 1.2",
        f".temp {corner_temp}",
        "vsupply vdd 0 {vdd}",
        CLOCK_P.format(period=PERIOD_N, slope=slope, bow=bow),
        clock_n.format(period=PERIOD_N),
        vbe,
        control_block(),
        ".end",
    ]
    deck = folder / "fine_stand_in.spice"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done.returncode, figures, done.stdout


def ratio(ve, temperature, slope, bow, signed):
    """512 (1 - f_slow/f_fast) with the sign of ring_p, or 512 (1 - f_n/f_p)."""
    period_p = PERIOD_N * (1 - 4 * ve + slope * (temperature - 27) + bow * (temperature - 50) ** 2)
    if signed and period_p > PERIOD_N:
        return -512 * (1 - PERIOD_N / period_p)
    return 512 * (1 - period_p / PERIOD_N)


def expected(corner_temp, slope, bow):
    sweep = [ratio(0.02, temperature, slope, bow, False) for temperature in (0, 50, 100)]
    m20 = ratio(-0.02, corner_temp, slope, bow, True)
    p20 = ratio(0.02, corner_temp, slope, bow, True)
    return dict(zip(FIGURES, (m20, p20, p20 - m20, *sweep, max(sweep) - min(sweep))))


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_known_answer_at_27c(tmp_path):
    code, figures, log = run_deck(tmp_path)
    assert code == 0, log
    assert figures["fine_ratio_m20"] == pytest.approx(-37.926, abs=0.01)
    assert figures["fine_ratio_p20"] == pytest.approx(40.960, abs=0.01)
    assert figures["fine_span_counts"] == pytest.approx(78.886, abs=0.01)
    assert figures["fine_drift_counts"] == pytest.approx(5.120, abs=0.01)
    assert figures["cpu_s"] >= 0
    assert log.count("fine: run ") == 5


# Slope up, slope down and a bow put the largest and smallest ratio at each
# of the three temperatures in turn.
@pytest.mark.parametrize("slope, bow", [(1e-4, 0.0), (-1e-4, 0.0), (2e-5, -4e-6), (-2e-5, 4e-6)])
def test_drift_is_the_spread_in_any_order(tmp_path, slope, bow):
    code, figures, log = run_deck(tmp_path, slope=slope, bow=bow)
    assert code == 0, log
    for name, value in expected(27, slope, bow).items():
        assert figures[name] == pytest.approx(value, abs=0.01), name


@pytest.mark.parametrize("corner_temp", [0, 100])
def test_corner_at_a_sweep_temperature_reuses_that_run(tmp_path, corner_temp):
    code, figures, log = run_deck(tmp_path, corner_temp=corner_temp)
    assert code == 0, log
    assert log.count("fine: run ") == 4
    for name, value in expected(corner_temp, 1e-4, 0.0).items():
        assert figures[name] == pytest.approx(value, abs=0.01), name
    assert figures["fine_ratio_p20"] == figures[f"fine_ratio_p20_{corner_temp}c"]


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("clock_n", [
    "bclk_n clk_n 0 v = (temper < 90) ? 0.6 + 0.6*sin(2*pi*time/{period}) : 0",
    "bclk_n clk_n 0 v = (time < 1.9u) ? 0.6 + 0.6*sin(2*pi*time/{period}) : 0",
    "bclk_n clk_n 0 v = 0",
])
def test_stopped_ring_fails(tmp_path, clock_n):
    code, figures, log = run_deck(tmp_path, clock_n=clock_n)
    assert code != 0, log
    assert not set(FIGURES) & set(figures)


def test_sweep_without_temperature_fails(tmp_path):
    code, figures, log = run_deck(tmp_path, vbe="bvbe vbe 0 v = 0.7")
    assert code != 0, log
    assert "fine_drift_counts" not in figures
