# Trim search tests

import numpy as np
import pytest

from coarsemash.trim import best_code, phasor, predicted_code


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
