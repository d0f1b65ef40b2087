# Trim search tests

import numpy as np
import pytest

from coarsemash.parameters import TRIM_NOMINAL, LoopParameters
from coarsemash.trim import (best_code, code_sensitivity, gain_sensitivity, neighbour_code, phasor,
                             predicted_code, trim_step)


def test_prediction_cancels_a_gain_residue():
    print("residue of three steps' worth must move the code by three")
    sensitivity = 0.01 * np.exp(0.3j)
    assert predicted_code(4, 3 * sensitivity, sensitivity) == 1
    assert predicted_code(4, -2 * sensitivity, sensitivity) == 6


def test_prediction_ignores_the_quadrature_part():
    print("a residue at right angles to the step gives no move")
    sensitivity = 0.02 + 0j
    assert predicted_code(4, 0.05j, sensitivity) == 4


def test_prediction_stays_in_range():
    print("codes clip to 0..7")
    assert predicted_code(4, 100.0, 1.0) == 0
    assert predicted_code(4, -100.0, 1.0) == 7


def test_prediction_refuses_garbage():
    with pytest.raises(ValueError):
        predicted_code(4, np.nan, 0.01)
    with pytest.raises(ValueError):
        predicted_code(4, 0.01, 0.0)


def test_best_code_in_both_orders():
    print("the highest suppression wins whichever code ran first")
    assert best_code({4: 24.0, 1: 31.9}) == 1
    assert best_code({1: 31.9, 4: 24.0}) == 1
    assert best_code({2: 22.0, 5: 21.0, 3: 28.5}) == 3
    with pytest.raises(ValueError):
        best_code({})


def test_phasor_of_a_fitted_tone():
    print("a*sin + b*cos has phasor b - j a")
    assert phasor([0.0, 2.0, 1.0]) == pytest.approx(1 - 2j)


def test_neighbour_follows_the_gain_part():
    print("a residue that asks for a lower code gives code - 1, and the reverse")
    sensitivity = 0.01 * np.exp(0.3j)
    assert neighbour_code(4, 0.2 * sensitivity, sensitivity) == 3
    assert neighbour_code(4, -0.2 * sensitivity, sensitivity) == 5
    assert neighbour_code(7, -0.2 * sensitivity, sensitivity) == 6
    assert neighbour_code(0, 0.2 * sensitivity, sensitivity) == 1
    with pytest.raises(ValueError):
        neighbour_code(4, np.nan, sensitivity)


def test_trim_step_known_answer():
    print("a residue per code of 3.5 % of the gain sensitivity is a 3.5 % step")
    gain = 0.4 * np.exp(-1.1j)
    assert trim_step(0.035 * gain, gain) == pytest.approx(0.035)
    assert trim_step(-0.035 * gain, gain) == pytest.approx(-0.035)
    assert trim_step(0.035 * gain + 0.01j * gain, gain) == pytest.approx(0.035)
    with pytest.raises(ValueError):
        trim_step(0.01, 0.0)
    with pytest.raises(ValueError):
        trim_step(np.inf, gain)


def test_model_step_and_centre():
    print("nominal model: about 3 % a code, best at code 4, best code moves down for a strong DAC1")
    params = LoopParameters.nominal(0)
    step = trim_step(code_sensitivity(params, 2e6), gain_sensitivity(params, 2e6))
    print(f"model step {100 * step:.2f} %")
    assert 0.025 < step < 0.035
    residue = gain_sensitivity(params, 2e6) * 0.07
    assert predicted_code(TRIM_NOMINAL, residue, code_sensitivity(params, 2e6)) == 2

