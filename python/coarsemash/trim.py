# R_FF trim search

import numpy as np

from .modulator import v1_input_transfer

CODES = range(8)
GAIN_DELTA = 0.01


def phasor(coefficients):
    """Complex tone from the fitted sine and cosine terms of tone_fit."""
    return coefficients[2] - 1j * coefficients[1]


def predicted_code(code, residue, sensitivity):
    """Code that cancels the gain part of a V1 residue, from the model's step per code."""
    if not np.isfinite(residue) or not np.isfinite(sensitivity) or sensitivity == 0:
        raise ValueError("residue and sensitivity must be finite, sensitivity non-zero")
    step = -np.real(residue * np.conj(sensitivity)) / abs(sensitivity) ** 2
    return int(np.clip(np.round(code + step), min(CODES), max(CODES)))


def best_code(results):
    """Code with the highest suppression among {code: suppression_db}."""
    if not results:
        raise ValueError("no trim run to choose from")
    return max(sorted(results), key=lambda code: results[code])


def neighbour_code(code, residue, sensitivity):
    """Adjacent code on the side that the residue's gain part points to."""
    if not np.isfinite(residue) or not np.isfinite(sensitivity) or sensitivity == 0:
        raise ValueError("residue and sensitivity must be finite, sensitivity non-zero")
    step = -np.real(residue * np.conj(sensitivity))
    neighbour = code + (1 if step > 0 else -1)
    if neighbour not in CODES:
        neighbour = code - (1 if step > 0 else -1)
    return neighbour


def code_sensitivity(params, frequency):
    """Model V1 residue per trim code, from the codes either side of params.trim_code."""
    code = params.trim_code
    lower, upper = max(code - 1, min(CODES)), min(code + 1, max(CODES))
    return ((v1_input_transfer(params.with_values(trim_code=upper), frequency)
             - v1_input_transfer(params.with_values(trim_code=lower), frequency)) / (upper - lower))


def gain_sensitivity(params, frequency):
    """Model V1 residue per unit of relative DAC1 full-scale error."""
    stronger = params.with_values(i_unit1=params.i_unit1 * (1 + GAIN_DELTA))
    weaker = params.with_values(i_unit1=params.i_unit1 * (1 - GAIN_DELTA))
    return (v1_input_transfer(stronger, frequency) - v1_input_transfer(weaker, frequency)) / (2 * GAIN_DELTA)


def trim_step(residue_per_code, gain):
    """Trim step as the DAC1 full-scale error that one code cancels (0.035 for 3.5 %)."""
    if not np.isfinite(residue_per_code) or not np.isfinite(gain) or gain == 0:
        raise ValueError("residue per code and gain sensitivity must be finite, gain non-zero")
    return float(np.real(residue_per_code / gain))
