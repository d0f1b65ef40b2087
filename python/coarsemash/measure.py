# SNDR and suppression measurements

import numpy as np

from .ncf import D1_DELAY, STAGE1_GAIN, TAPS, _codes

BENCH_RECORD = 256
BAND_BINS = 12
SIGNAL_HALF_WIDTH = 1
LOWEST_NOISE_BIN = 2
E1_LAGS = 16


def _checked_record(values, name, minimum):
    data = np.asarray(values, dtype=float)
    if data.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if data.size < minimum:
        raise ValueError(f"{name} holds {data.size} samples, at least {minimum} needed")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{name} contains NaN or infinite samples")
    return data


def hann_power(record):
    """One-sided power per bin of the Hann-windowed record, tone power in bins."""
    window = np.hanning(record.size + 1)[:-1]
    spectrum = np.fft.rfft(record * window)
    return 2 * np.abs(spectrum) ** 2 / np.sum(window ** 2) / record.size


def sndr_db(out, signal_bin):
    """In-band SNDR of a record of 256 * m samples with the tone in signal_bin.

    Bins are counted in groups of m. The signal is the tone's group and one
    group either side, the noise the other groups from 2 to 12, scaled to
    the 12 groups of the band.
    """
    record = _checked_record(out, "record", BENCH_RECORD)
    if record.size % BENCH_RECORD:
        raise ValueError(f"record length {record.size} is not a multiple of {BENCH_RECORD}")
    scale = record.size // BENCH_RECORD
    group = int(round(signal_bin / scale))
    if not LOWEST_NOISE_BIN + SIGNAL_HALF_WIDTH <= group <= BAND_BINS - SIGNAL_HALF_WIDTH:
        raise ValueError(f"signal bin {signal_bin} is not inside the band")

    # sum the power of each group of bins
    power = hann_power(record)[: (BAND_BINS + 1) * scale]
    groups = power.reshape(BAND_BINS + 1, scale).sum(axis=1)

    # split signal and noise groups
    signal_groups = range(group - SIGNAL_HALF_WIDTH, group + SIGNAL_HALF_WIDTH + 1)
    noise_groups = [k for k in range(LOWEST_NOISE_BIN, BAND_BINS + 1) if k not in signal_groups]
    signal = groups[list(signal_groups)].sum()
    noise = groups[noise_groups].sum() * BAND_BINS / len(noise_groups)
    if noise <= 0 or signal <= 0:
        raise ValueError("record holds no signal or no noise")
    return 10 * np.log10(signal / noise)


def tone_fit(v1, e1, frequency_ratio, lags=E1_LAGS):
    """Least-squares V1 tone amplitude with 16 lags of e1 as regressors.

    frequency_ratio is f0 / fs. Returns the amplitude and the fitted
    coefficients (constant, sine, cosine, e1 lags 0 to lags - 1).
    """
    v1 = _checked_record(v1, "v1", 4 * (lags + 3))
    e1 = _checked_record(e1, "e1", 4 * (lags + 3))
    if v1.size != e1.size:
        raise ValueError(f"v1 and e1 differ in length ({v1.size} and {e1.size})")
    if not 0 < frequency_ratio < 0.5:
        raise ValueError("tone frequency must lie between 0 and fs/2")

    # drop the first samples, which lack their e1 history
    n = np.arange(lags - 1, v1.size)
    phase = 2 * np.pi * frequency_ratio * n
    columns = [np.ones(n.size), np.sin(phase), np.cos(phase)]
    columns += [e1[n - k] for k in range(lags)]
    basis = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(basis, v1[n], rcond=None)
    return float(np.hypot(coefficients[1], coefficients[2])), coefficients


def suppression_db(v1, e1, frequency_ratio, input_amplitude, lags=E1_LAGS):
    """Input tone over the fitted V1 tone, both differential peaks, in dB."""
    if not np.isfinite(input_amplitude) or input_amplitude <= 0:
        raise ValueError("input amplitude must be positive")
    amplitude, _ = tone_fit(v1, e1, frequency_ratio, lags)
    if amplitude <= 0:
        raise ValueError("fitted V1 tone is zero")
    return 20 * np.log10(input_amplitude / amplitude)



def noise_bins(size, signal_bin):
    """In-band bins that sndr_db counts as noise, for a record of 256 * m samples."""
    if size % BENCH_RECORD:
        raise ValueError(f"record length {size} is not a multiple of {BENCH_RECORD}")
    scale = size // BENCH_RECORD
    group = int(round(signal_bin / scale))
    if not LOWEST_NOISE_BIN + SIGNAL_HALF_WIDTH <= group <= BAND_BINS - SIGNAL_HALF_WIDTH:
        raise ValueError(f"signal bin {signal_bin} is not inside the band")
    groups = [k for k in range(LOWEST_NOISE_BIN, BAND_BINS + 1)
              if abs(k - group) > SIGNAL_HALF_WIDTH]
    return np.concatenate([np.arange(k * scale, (k + 1) * scale) for k in groups])


def tap_gain(c1, c2, coefficients, signal_bin, length=BENCH_RECORD):
    """Scale g of the D2 taps that minimises the in-band error of the last length samples.

    The combined output is G1 d1[n - delay] + g sum_k h[k] d2[n - k], Hann
    windowed as in sndr_db, and the error is its power in the noise bins.
    """
    c1 = _codes(c1, "c1", 3)
    c2 = _codes(c2, "c2", 7)
    if c1.size != c2.size:
        raise ValueError(f"c1 and c2 differ in length ({c1.size} and {c2.size})")
    taps = np.asarray(coefficients, dtype=float)
    if taps.shape != (TAPS,) or not np.all(np.isfinite(taps)):
        raise ValueError(f"coefficients must be {TAPS} finite numbers")
    history = max(D1_DELAY, TAPS - 1)
    if c1.size < length + history:
        raise ValueError(f"record of {c1.size} samples is too short for {length} after "
                         f"{history} samples of history")

    # both paths over the last length samples
    d1 = 2 * c1 - 3
    d2 = 2 * c2 - 7
    stop = c1.size
    start = stop - length
    stage1 = STAGE1_GAIN * d1[start - D1_DELAY: stop - D1_DELAY].astype(float)
    stage2 = sum(taps[k] * d2[start - k: stop - k] for k in range(TAPS))

    # least squares over the noise bins
    window = np.hanning(length + 1)[:-1]
    bins = noise_bins(length, signal_bin)
    first = np.fft.rfft(window * stage1)[bins]
    second = np.fft.rfft(window * stage2)[bins]
    power = float(np.sum(np.abs(second) ** 2))
    if power <= 0:
        raise ValueError("the D2 path holds no in-band power")
    return -float(np.real(np.vdot(second, first))) / power


def tap_gain_error_pct(c1, c2, coefficients, signal_bin, length=BENCH_RECORD):
    """Gain error of the taps on a record, 100 (g - 1) with g from tap_gain."""
    return 100.0 * (tap_gain(c1, c2, coefficients, signal_bin, length) - 1.0)
