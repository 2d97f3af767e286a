# ============================================================================
# test_model_bench.py  tests of the model bench's log readers
# ============================================================================
import copy
import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "model"))

import klaro_model  # noqa: E402
import model_bench  # noqa: E402

SESSION = """\
reference i_a 5E-06
reference i_b 6E-06
reference k_a_i_a 7E-06
reference k_b_i_b 3E-06
reference vbe 0.7
code 16 4E-05 2E-05 2E-05 5.2E-07 4.8E-07
code 15 4E-05 2E-05 2E-05 4.8E-07 5.2E-07
ring -60 1.3E-05 2.7E-05 1.35E-05 1.47E+07 4.9E-07 6.9E-07
ring -30 1.6E-05 2.4E-05 1.65E-05 1.75E+07 1.14E-06 1.31E-06
ring 0 2E-05 2E-05 2.05E-05 2.03E+07 1.79E-06 1.94E-06
ring 30 2.4E-05 1.6E-05 2.45E-05 2.3E+07 2.44E-06 2.57E-06
ring 60 2.7E-05 1.3E-05 2.75E-05 2.55E+07 3.09E-06 3.21E-06
"""


def test_session_known_answer():
    parameters = model_bench.parse_session(SESSION, 27, True)
    assert parameters["bias"]["k_a"] == pytest.approx(1.4)
    assert parameters["bias"]["k_b"] == pytest.approx(0.5)
    assert parameters["bias"]["mirror"] == pytest.approx(10.0)
    assert parameters["unit"] == pytest.approx(0.04e-6)
    assert parameters["rings"]["ve_mv"] == [-60, -30, 0, 30, 60]
    assert parameters["rings"]["f_p"][-1] == pytest.approx(25.5e6)


def test_session_without_rings():
    parameters = model_bench.parse_session(SESSION.split("ring -60")[0], 25, False)
    assert "rings" not in parameters


@pytest.mark.parametrize("text", [
    "",
    SESSION.replace("reference k_b_i_b 3E-06\n", ""),
    SESSION.replace("code 15", "code 14"),
    SESSION.replace("vbe 0.7", "vbe 0.7x"),
    SESSION.replace("ring 30 ", "ring 31 "),
    SESSION.replace("3.09E-06 3.21E-06", "3.09E-06 3.6E-06"),
    SESSION.replace("code 15 4E-05 2E-05 2E-05 4.8E-07 5.2E-07", "code 15 4E-05 2E-05 2E-05 5.2E-07 4.8E-07"),
    SESSION + "Error: no such vector ring_current\n",
])
def test_bad_session_fails(text):
    with pytest.raises(RuntimeError):
        model_bench.parse_session(text, 27, True)


def test_failed_run_fails():
    with pytest.raises(RuntimeError):
        model_bench.parse_session(SESSION, 27, True, returncode=1)


def test_noise_table(tmp_path):
    (tmp_path / "input_noise.txt").write_text(" frequency inoise_spectrum\n 1.0 5e-06\n 10.0 2e-06\n")
    assert model_bench.parse_noise(tmp_path) == {"frequency": [1.0, 10.0], "input_v_per_rthz": [5e-06, 2e-06]}


@pytest.mark.parametrize("table", [None, " frequency onoise_spectrum\n 1.0 5e-06\n", " frequency inoise_spectrum\n"])
def test_bad_noise_table_fails(tmp_path, table):
    if table is not None:
        (tmp_path / "input_noise.txt").write_text(table)
    with pytest.raises(RuntimeError):
        model_bench.parse_noise(tmp_path)


def test_stage_density(tmp_path):
    (tmp_path / "stage_noise.txt").write_text(" frequency onoise_spectrum\n 1e6 1e-08\n")
    stage = model_bench.parse_stage("stage 0.74 2e-05 2e-04\n", tmp_path, 2e-05)
    assert stage["current_a2_per_hz"] == [pytest.approx((1e-8 * 2e-4) ** 2)]
    assert stage["rail"] == pytest.approx(0.74)


@pytest.mark.parametrize("text", ["stage 0.74 2e-04\n", "stage 0.74 1e-05 2e-04\n", "stage -1 2e-05 2e-04\n", ""])
def test_bad_stage_fails(tmp_path, text):
    (tmp_path / "stage_noise.txt").write_text(" frequency onoise_spectrum\n 1e6 1e-08\n")
    with pytest.raises(RuntimeError):
        model_bench.parse_stage(text, tmp_path, 2e-05)


# ----------------------------------------------------------------------------
# Transfer figures
# ----------------------------------------------------------------------------
def line(gain, low=-30, high=30, step=0.5):
    return [(ve, gain * ve) for ve in model_bench.sweep(low, high, step)]


def test_sweep_holds_its_ends():
    inputs = model_bench.sweep(-30, 30, 0.5)
    assert len(inputs) == 121 and inputs[0] == -30 and inputs[40] == -10 and inputs[-1] == 30


def test_transfer_figures_known_answer():
    figures = model_bench.transfer_figures(line(4.2), (-20, 20))
    assert figures == pytest.approx({"step_min": 2.1, "span_counts": 168, "code_m20": -84, "code_0": 0, "code_p20": 84})
    coarse = model_bench.transfer_figures(line(1.1, -60, 60, 2), (-60, 50))
    assert set(coarse) == {"step_min", "span_counts", "code_m60", "code_0", "code_p50"}
    assert coarse["span_counts"] == pytest.approx(121)


@pytest.mark.parametrize("index", [1, 119])
def test_transfer_smallest_step_at_either_end(index):
    transfer = line(4.2)
    transfer[index] = (transfer[index][0], transfer[index][1] - 1.5)
    assert model_bench.transfer_figures(transfer, (-20, 20))["step_min"] == pytest.approx(0.6)


@pytest.mark.parametrize("transfer", [
    [],
    [(0, 0)],
    line(4.2)[::-1],
    line(4.2)[:20] + line(4.2)[21:],
    line(4.2)[:60] + [(0.0, math.nan)] + line(4.2)[61:],
    [(ve + 0.1, code) for ve, code in line(4.2)],
])
def test_bad_transfer_fails(transfer):
    with pytest.raises(RuntimeError):
        model_bench.transfer_figures(transfer, (-20, 20))


# ----------------------------------------------------------------------------
# Saturation window
# ----------------------------------------------------------------------------
def clamped(gain, low=-45, high=45):
    return [(ve, max(-128, min(127, gain * ve))) for ve in model_bench.sweep(low, high, 0.5)]


def test_window_known_answer():
    assert model_bench.saturation_window(clamped(4)) == pytest.approx((-32, 32))
    assert model_bench.saturation_window(clamped(3)) == pytest.approx((-43, 42.5))


def test_window_is_linear_between_points_in_both_orders():
    first = [(-3, -130), (-2, -126), (-1, -60), (0, 0), (1, 60), (2, 120), (3, 130)]
    second = [(-3, -130), (-2, -121), (-1, -60), (0, 0), (1, 60), (2, 125), (3, 129)]
    assert model_bench.saturation_window(first) == pytest.approx((-2.5, 2.7))
    assert model_bench.saturation_window(second) == pytest.approx((-2 - 7 / 9, 2.5))


def test_window_takes_the_crossing_nearest_zero():
    transfer = [(-4, -128), (-3, -127), (-2, -128), (-1, -60), (0, 0), (1, 60), (2, 127), (3, 126), (4, 127)]
    assert model_bench.saturation_window(transfer) == pytest.approx((-2, 2))


def test_window_end_not_reached_is_none_on_its_own_side():
    assert model_bench.saturation_window(clamped(4, -30, 30)) == (None, None)
    low, high = model_bench.saturation_window(clamped(4, -45, 30))
    assert low == pytest.approx(-32) and high is None
    low, high = model_bench.saturation_window(clamped(4, -30, 45))
    assert low is None and high == pytest.approx(32)


def test_window_figures_name_an_unreached_end(capsys):
    assert model_bench.window_figures(clamped(4)) == pytest.approx({"fine_window_low_mv": -32, "fine_window_high_mv": 32})
    assert model_bench.window_figures(clamped(4, -45, 30)) == pytest.approx(
        {"fine_window_low_mv": -32, "fine_unsaturated_high_mv": 30})
    assert model_bench.window_figures(clamped(4, -30, 45)) == pytest.approx(
        {"fine_unsaturated_low_mv": -30, "fine_window_high_mv": 32})
    assert "does not saturate by -30 mV" in capsys.readouterr().err


def test_fitted_sweep_stops_at_the_first_unfitted_input():
    class Model:
        def check_fit_range(self, ve_mv, temperature):
            if not -2 <= ve_mv <= 3 or ve_mv == -4:
                raise model_bench.klaro_model.ParameterError("outside")

    assert model_bench.fitted_sweep(Model(), 27, [-5, -4, -3, -2, -1, 0, 1, 2, 3, 4, 5]) == [-2, -1, 0, 1, 2, 3]


@pytest.mark.parametrize("transfer", [
    [(-1, -128), (0, -128), (1, 127)],
    [(-1, -128), (0, 127), (1, 127)],
    clamped(4)[::-1],
    [(ve, math.nan if ve == 10 else code) for ve, code in clamped(4)],
    [],
])
def test_window_not_reached_or_garbled_fails(transfer):
    with pytest.raises(RuntimeError):
        model_bench.saturation_window(transfer)


# ----------------------------------------------------------------------------
# Figures of the model at tt
# ----------------------------------------------------------------------------
COARSE_NAMES = ["step_min", "span_counts", "code_m60", "code_0", "code_p50",
                *(f"code_p50_{temperature}c" for temperature in (0, 25, 50, 75, 100)),
                "drift_counts", "ratio_change_counts", "drift_flat_tail_counts", "drift_fixed_time_counts",
                "trim_step_mv", "noise_input_uv", "noise_jitter_counts", "noise_counts_rms"]
FINE_NAMES = ["fine_step_min", "fine_span_counts", "fine_code_m20", "fine_code_0", "fine_code_p20",
              "fine_drift_counts", "fine_noise_counts_rms", "fine_window_low_mv", "fine_window_high_mv"]


def simulated():
    return json.loads((ROOT / "tests" / "cases" / "model" / "parameters_tt.json").read_text())


def test_model_figures_at_tt():
    model = klaro_model.Model(simulated())
    values, transfer, fine_transfer = model_bench.figures(model, 27)
    assert list(values) == COARSE_NAMES + FINE_NAMES
    assert [ve for ve, _ in transfer] == list(range(-60, 61, 2))
    assert [ve for ve, _ in fine_transfer] == model_bench.sweep(-30, 30, 0.5)
    assert values["fine_code_p20"] == pytest.approx(4 * model.mean_code(20, 27), abs=1)
    assert values["fine_span_counts"] == pytest.approx(4 * (model.mean_code(20, 27) - model.mean_code(-20, 27)), abs=2)
    assert values["fine_drift_counts"] == pytest.approx(4 * model.drift(20, (0, 25, 50, 75, 100)), abs=1)
    assert values["fine_noise_counts_rms"] == pytest.approx(model.noise_counts(27, m=512))
    assert values["fine_step_min"] > 0
    assert -36 < values["fine_window_low_mv"] < -30 and 30 < values["fine_window_high_mv"] < 36
    assert model.mean_code(values["fine_window_high_mv"], 27, m=512) == 127
    assert model.mean_code(values["fine_window_high_mv"] - 0.5, 27, m=512) < 127
    assert model.mean_code(values["fine_window_low_mv"], 27, m=512) == -128
    assert model.mean_code(values["fine_window_low_mv"] + 0.5, 27, m=512) > -128


def test_fine_mode_outside_the_fitted_currents_fails():
    # Half the spread of ring currents at 27 C leaves +-30 mV outside the fit.
    parameters = copy.deepcopy(simulated())
    currents = parameters["rings"]["27"]["i_ring_p"]
    middle = currents[2]
    parameters["rings"]["27"]["i_ring_p"] = [middle + (current - middle) / 2 for current in currents]
    with pytest.raises(RuntimeError, match="outside the fitted"):
        model_bench.figures(klaro_model.Model(parameters), 27)


def test_transfer_table():
    assert model_bench.transfer_table([(-0.5, -2.1234), (0, 0.25)]) == "ve_mv,code\n-0.5,-2.123\n0,0.250\n"


def test_block_sessions_start_together_whatever_klaro_jobs_says(monkeypatch):
    seen = {}

    def side_by_side(tasks, report=None, variable="KLARO_JOBS"):
        seen.update(variable=variable, names=[name for name, _ in tasks])
        return {}

    monkeypatch.setattr(model_bench.spice_run, "side_by_side", side_by_side)
    with pytest.raises(RuntimeError, match="no block session"):
        model_bench.block_parameters("/work", "/h/header.spice", "/h/cells.spice", 100.0, 1.32)
    assert seen["variable"] is None
    assert seen["names"] == ["model_0c", "model_25c", "model_27c", "model_50c", "model_75c", "model_100c"]
