# ============================================================================
# test_model.py  tests of the KLARO model
# ============================================================================
import copy
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import klaro_model  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
TEMPERATURES = (0, 25, 50, 75, 100)


def linear_parameters(tail=40e-6, unit=0.0):
    """A tail of 40 uA at every temperature, s = Ve / 100 mV and f = 1e12 Hz/A times I."""
    ve_mv = [-60, -30, 0, 30, 60]
    parameters = {"bias": {}, "unit": {}, "rings": {}}
    for temperature in (0, 27, 50, 100):
        key = f"{temperature}"
        parameters["bias"][key] = {"i_a": 5e-6, "i_b": 6e-6, "k_a": 1.4, "k_b": 0.55, "mirror": tail / (7e-6 - 3.3e-6)}
        parameters["unit"][key] = unit
        pair_p = [tail / 2 * (1 + ve / 100) for ve in ve_mv]
        pair_n = [tail / 2 * (1 - ve / 100) for ve in ve_mv]
        parameters["rings"][key] = {"ve_mv": ve_mv, "i_pair_p": pair_p, "i_pair_n": pair_n,
                                    "i_ring_p": pair_p, "f_p": [1e12 * current for current in pair_p]}
    return parameters


def simulated():
    return json.loads((CASES / "parameters_tt.json").read_text())


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_known_answer_of_the_chain():
    model = klaro_model.Model(linear_parameters())
    assert model.tail(50) == pytest.approx(40e-6)
    assert model.ring_currents(50, 27) == pytest.approx((30e-6, 10e-6))
    assert model.frequencies(50, 27) == pytest.approx((30e6, 10e6), rel=1e-6)
    assert model.ratio_counts(50, 27) == pytest.approx(128 * (1 - 1 / 3), abs=1e-3)
    assert model.mean_code(50, 27) == pytest.approx(128 * (1 - 1 / 3), abs=0.6)


def test_sign_follows_the_input():
    model = klaro_model.Model(linear_parameters())
    assert model.mean_code(-50, 27) == pytest.approx(-model.mean_code(50, 27), abs=1)
    assert model.mean_code(-50, 27) < 0 < model.mean_code(50, 27)


def test_trim_code_moves_the_balance():
    model = klaro_model.Model(linear_parameters(unit=0.1e-6))
    assert model.ring_currents(0, 27, trim=16)[0] - model.ring_currents(0, 27, trim=16)[1] == pytest.approx(0.1e-6)
    assert model.ring_currents(0, 27, trim=15)[0] - model.ring_currents(0, 27, trim=15)[1] == pytest.approx(-0.1e-6)


def test_fixed_time_counts_the_frequency_difference():
    model = klaro_model.Model(linear_parameters())
    assert model.fixed_time_code(50, 27, 5e-6) == pytest.approx((30e6 - 10e6) * 5e-6)


# ----------------------------------------------------------------------------
# Temperature behaviour on the simulated parameters (typical corner)
# ----------------------------------------------------------------------------
def test_ctat_tail_holds_the_code():
    assert klaro_model.Model(simulated()).drift(50, TEMPERATURES) <= 3


def test_flat_tail_drifts_several_counts():
    model = klaro_model.Model(simulated(), flat_tail=True)
    assert model.tail(0) == model.tail(100)
    assert model.drift(50, TEMPERATURES) >= 5


def test_transfer_is_monotonic():
    transfer = klaro_model.Model(simulated()).transfer(27, range(-60, 61, 2))
    assert klaro_model.smallest_step(transfer) > 0


# ----------------------------------------------------------------------------
# Worst cases in both orders
# ----------------------------------------------------------------------------
def test_spread_in_both_orders():
    assert klaro_model.spread([46.5, 44.0, 47.0]) == pytest.approx(3.0)
    assert klaro_model.spread([47.0, 44.0, 46.5]) == pytest.approx(3.0)


def test_smallest_step_in_both_orders():
    assert klaro_model.smallest_step([0, 1, 3, 6]) == 1
    assert klaro_model.smallest_step([0, 3, 5, 6]) == 1
    assert klaro_model.smallest_step([0, 2, 1, 6]) == -1


# ----------------------------------------------------------------------------
# Bad parameters
# ----------------------------------------------------------------------------
def test_split_that_falls_fails():
    parameters = linear_parameters()
    parameters["rings"]["50"]["i_pair_p"].reverse()
    with pytest.raises(klaro_model.ParameterError):
        klaro_model.Model(parameters)


def test_missing_ring_temperature_fails():
    parameters = linear_parameters()
    del parameters["rings"]["50"], parameters["rings"]["27"]
    with pytest.raises(klaro_model.ParameterError):
        klaro_model.Model(parameters)


def test_temperature_outside_the_simulated_range_fails():
    with pytest.raises(klaro_model.ParameterError):
        klaro_model.Model(linear_parameters()).tail(120)


def test_bias_without_current_fails():
    parameters = copy.deepcopy(linear_parameters())
    parameters["bias"]["50"]["k_b"] = 10.0
    with pytest.raises(klaro_model.ParameterError):
        klaro_model.Model(parameters).tail(50)


def test_missing_group_fails():
    parameters = linear_parameters()
    del parameters["unit"]
    with pytest.raises(KeyError):
        klaro_model.Model(parameters).ring_currents(0, 27)
