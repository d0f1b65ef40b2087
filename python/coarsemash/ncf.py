# Noise cancellation and its calibration

from dataclasses import dataclass

import numpy as np

from .parameters import OSR

D1_DELAY = 4
TAPS = 8
STAGE1_GAIN = 4096
COEFFICIENT_BITS = 12
OUTPUT_BITS = 16
OUTPUT_SHIFT = 2

COEFFICIENT_MIN = -(1 << (COEFFICIENT_BITS - 1))
COEFFICIENT_MAX = (1 << (COEFFICIENT_BITS - 1)) - 1
OUTPUT_MIN = -(1 << (OUTPUT_BITS - 1))
OUTPUT_MAX = (1 << (OUTPUT_BITS - 1)) - 1

# Taps in LSB per unit of y2 / y1, with y1 = D1 / 3 and y2 = D2 / 7.
TAP_SCALE = 3 * STAGE1_GAIN / 7

MIN_FFT = 1024
SIGNAL_GUARD = 3
OUT_OF_BAND_WEIGHT = 0.01


def _codes(values, name, top):
    data = np.asarray(values, dtype=float)
    if data.ndim != 1 or data.size == 0:
        raise ValueError(f"{name} must be a non-empty one-dimensional record")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{name} contains NaN or infinite samples")
    if np.any(data != np.round(data)) or data.min() < 0 or data.max() > top:
        raise ValueError(f"{name} must hold counts from 0 to {top}")
    return data.astype(np.int64)


def ncf_apply(c1, c2, coefficients):
    """Combined 16-bit output, exactly as the logic computes it.

    out[n] = (G1 (2 c1[n - d] - 3) + sum_k h[k] (2 c2[n - k] - 7) + 2) >> 2,
    with an arithmetic shift. Samples before the delay lines fill are computed
    with zero codes in the history, as after reset.
    """
    c1 = _codes(c1, "c1", 3)
    c2 = _codes(c2, "c2", 7)
    if c1.size != c2.size:
        raise ValueError(f"c1 and c2 differ in length ({c1.size} and {c2.size})")
    h = np.asarray(coefficients)
    if h.shape != (TAPS,) or not np.issubdtype(h.dtype, np.integer):
        raise ValueError(f"coefficients must be {TAPS} integers")
    if h.min() < COEFFICIENT_MIN or h.max() > COEFFICIENT_MAX:
        raise ValueError(f"coefficients must fit in {COEFFICIENT_BITS} signed bits")
    h = h.astype(np.int64)

    # delay lines start from zero codes, as the registers do after reset
    d1 = np.concatenate([np.zeros(D1_DELAY, np.int64), 2 * c1 - 3])[: c1.size]
    d2 = 2 * c2 - 7
    accumulator = STAGE1_GAIN * d1
    for k in range(min(TAPS, d2.size)):
        accumulator[k:] += h[k] * d2[: d2.size - k]

    # round half up, then shift
    out = (accumulator + (1 << (OUTPUT_SHIFT - 1))) >> OUTPUT_SHIFT
    if out.min() < OUTPUT_MIN or out.max() > OUTPUT_MAX:
        raise OverflowError("combined output exceeds 16 bits")
    return out


@dataclass
class Calibration:
    float_taps: np.ndarray
    coefficients: np.ndarray
    signal_bins: tuple
    fft_size: int
    residual_db: float


def calibrate(c1, c2, signal_bins=None, fft_size=None):
    """Frequency-domain least-squares FIR taps for D2.

    The taps minimise the in-band power of the combined output at the bins
    that hold no signal. The stage-1 weight is fixed at STAGE1_GAIN.
    signal_bins (one bin or several) refer to the FFT of the last fft_size
    samples. Without them the largest in-band bin of D1 is taken, so a record
    with more than one tone must name every tone.
    """
    c1 = _codes(c1, "c1", 3)
    c2 = _codes(c2, "c2", 7)
    if c1.size != c2.size:
        raise ValueError(f"c1 and c2 differ in length ({c1.size} and {c2.size})")

    # size the FFT to the record after the delay lines fill
    history = max(D1_DELAY, TAPS - 1)
    available = c1.size - history
    if fft_size is None:
        fft_size = 1 << int(np.floor(np.log2(max(available, 1))))
    if fft_size < MIN_FFT or fft_size & (fft_size - 1):
        raise ValueError(f"FFT size {fft_size} must be a power of two of at least {MIN_FFT}")
    if available < fft_size:
        raise ValueError(f"record of {c1.size} samples is too short for an FFT of {fft_size}"
                         f" after {history} samples of history")

    # window the delayed streams
    start = c1.size - fft_size
    window = np.hanning(fft_size + 1)[:-1]
    d1 = 2 * c1 - 3
    d2 = 2 * c2 - 7
    stage1 = np.fft.rfft(window * STAGE1_GAIN * d1[start - D1_DELAY: c1.size - D1_DELAY])
    stage2 = np.column_stack([np.fft.rfft(window * d2[start - k: c2.size - k])
                              for k in range(TAPS)])

    # pick the in-band bins without signal
    band = np.arange(1, fft_size // (2 * OSR) + 1)
    if signal_bins is None:
        signal_bins = [int(band[np.argmax(np.abs(stage1[band]))])]
    signal_bins = tuple(int(b) for b in np.atleast_1d(signal_bins))
    if not signal_bins or min(signal_bins) < 1 or max(signal_bins) > band[-1]:
        raise ValueError(f"signal bins {signal_bins} must lie inside the band")
    near = np.abs(band[:, None] - np.array(signal_bins)[None, :]) <= SIGNAL_GUARD
    quiet = band[~near.any(axis=1)]
    if quiet.size < 2 * TAPS:
        raise ValueError("too few in-band bins for the taps")

    # solve the real least-squares problem
    # The delayed D2 spectra are nearly collinear in band, so many tap sets
    # give the same in-band response. The bins above the band enter with a
    # small weight to pick the set that also cancels there.
    above = np.arange(band[-1] + 1, fft_size // 2)
    rows = np.concatenate([stage2[quiet], OUT_OF_BAND_WEIGHT * stage2[above]])
    wanted = -np.concatenate([stage1[quiet], OUT_OF_BAND_WEIGHT * stage1[above]])
    matrix = np.vstack([rows.real, rows.imag])
    target = np.concatenate([wanted.real, wanted.imag])
    float_taps, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    if not np.all(np.isfinite(float_taps)):
        raise ValueError("calibration did not converge")

    # quantise to 12 bits
    coefficients = np.clip(np.round(float_taps), COEFFICIENT_MIN, COEFFICIENT_MAX).astype(np.int64)
    residual = np.sum(np.abs(stage1[quiet] + stage2[quiet] @ coefficients) ** 2)
    uncorrected = np.sum(np.abs(stage1[quiet]) ** 2)
    return Calibration(float_taps=float_taps, coefficients=coefficients,
                       signal_bins=signal_bins, fft_size=fft_size,
                       residual_db=10 * np.log10(residual / uncorrected))
