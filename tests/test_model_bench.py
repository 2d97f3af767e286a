# ============================================================================
# test_model_bench.py  tests of the model bench's log readers
# ============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "model"))

import agree  # noqa: E402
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
# Agreement
# ----------------------------------------------------------------------------
def test_count_error_in_both_orders():
    transistors = {-60: -54, 0: 0, 50: 46}
    assert agree.count_error({-60: -51.5, 0: 0.2, 50: 46.4}, transistors) == pytest.approx(2.5)
    assert agree.count_error({-60: -54.2, 0: 0.2, 50: 48.5}, transistors) == pytest.approx(2.5)
    with pytest.raises(RuntimeError):
        agree.count_error({-60: -54, 0: 0}, transistors)
