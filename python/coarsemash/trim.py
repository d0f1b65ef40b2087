# R_FF trim search

import numpy as np

CODES = range(8)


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
