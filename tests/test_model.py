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


def noisy_parameters():
    """linear_parameters with 10 nV/rtHz white input noise to 100 MHz and 1e-22 A^2/Hz in a stage."""
    parameters = linear_parameters()
    frequencies = [index * 1e3 for index in range(100001)]
    parameters["noise"] = {"frequency": frequencies, "input_v_per_rthz": [10e-9] * len(frequencies)}
    parameters["stage"] = {"frequency": [1e6, 1e9], "current_a2_per_hz": [1e-22, 1e-22]}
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
# Fine mode
# ----------------------------------------------------------------------------
def test_fine_known_answer():
    model = klaro_model.Model(linear_parameters())
    assert model.frequencies(5, 27) == pytest.approx((21e6, 19e6), rel=1e-6)
    assert model.mean_code(5, 27, m=512) == pytest.approx(512 * (1 - 19 / 21), abs=0.6)
    assert model.mean_code(-5, 27, m=512) == pytest.approx(512 * (19 / 21 - 1), abs=0.6)
    assert model.mean_code(5, 27, m=512) == pytest.approx(4 * model.mean_code(5, 27), abs=0.6)
    assert model.ratio_counts(5, 27, m=512) == pytest.approx(4 * model.ratio_counts(5, 27))


def test_fine_code_saturates():
    model = klaro_model.Model(linear_parameters())
    assert model.mean_code(50, 27, m=512) == 127
    assert model.mean_code(-50, 27, m=512) == -128
    assert model.transfer(27, [-50, 5, 50], m=512)[::2] == [-128, 127]


def test_fine_window_is_four_coarse_windows():
    model = klaro_model.Model(linear_parameters())
    assert model.conversion_window(27) == pytest.approx(6.4e-6)
    assert model.conversion_window(27, m=512) == pytest.approx(25.6e-6)


def test_noise_known_answer_in_both_modes():
    # White noise integrates to S / 2T over the window, so the fine window halves
    # the input noise while the fine gain is four times the coarse one.
    model = klaro_model.Model(noisy_parameters())
    assert model.input_noise_v(27) == pytest.approx(10e-9 * (1 / (2 * 6.4e-6)) ** 0.5, rel=0.01)
    assert model.input_noise_v(27, m=512) == pytest.approx(10e-9 * (1 / (2 * 25.6e-6)) ** 0.5, rel=0.01)
    assert model.jitter_counts(27) == pytest.approx(2 ** 0.5 * 20e6 * 1280 ** 0.5 * 2.5e-11, rel=1e-3)
    assert model.jitter_counts(27, m=512) == pytest.approx(2 * model.jitter_counts(27), rel=1e-6)
    assert model.noise_counts(27, m=512) == pytest.approx(2 * model.noise_counts(27), rel=0.02)


@pytest.mark.parametrize("m", [64, 256, 1024, 512.0, None])
def test_other_stop_count_fails(m):
    model = klaro_model.Model(noisy_parameters())
    for figure in (lambda: model.mean_code(5, 27, m=m), lambda: model.ratio_counts(5, 27, m=m),
                   lambda: model.conversion_window(27, m=m), lambda: model.noise_counts(27, m=m),
                   lambda: model.drift(20, TEMPERATURES, m=m)):
        with pytest.raises(ValueError):
            figure()


def test_fit_range_known_answer():
    parameters = linear_parameters()
    parameters["rings"]["100"]["i_ring_p"] = [current / 2 for current in parameters["rings"]["100"]["i_ring_p"]]
    model = klaro_model.Model(parameters)
    assert model.ring_current_range(27) == pytest.approx((8e-6, 32e-6))
    assert model.ring_current_range(75) == pytest.approx((6e-6, 24e-6))


@pytest.mark.parametrize("ve_mv", [-61, 61])
def test_input_outside_the_fit_fails(ve_mv):
    model = klaro_model.Model(linear_parameters())
    model.check_fit_range(ve_mv * 60 / 61, 27)
    with pytest.raises(klaro_model.ParameterError):
        model.check_fit_range(ve_mv, 27)


def test_either_ring_outside_the_fit_fails():
    # At trim code 0 ring_n carries all 31 units of 0.1 uA, so it alone leaves the fit.
    model = klaro_model.Model(linear_parameters(unit=0.1e-6))
    model.check_fit_range(-50, 27, trim=16)
    with pytest.raises(klaro_model.ParameterError, match="ring_n"):
        model.check_fit_range(-50, 27, trim=0)
    with pytest.raises(klaro_model.ParameterError, match="ring_p"):
        model.check_fit_range(50, 27, trim=31)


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
