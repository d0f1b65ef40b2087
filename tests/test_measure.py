# SNDR and tone-fit measurements

import numpy as np
import pytest

from coarsemash.measure import hann_power, sndr_db, suppression_db, tap_gain_error_pct, tone_fit


def tone(length, cycles, amplitude, phase=0.3):
    n = np.arange(length)
    return amplitude * np.sin(2 * np.pi * cycles * n / length + phase)


def ideal_mash(length, amplitude, frequency_ratio):
    """Ideal discrete-time 1-1 MASH, 2-bit and 3-bit, interstage gain 2."""
    x = amplitude * np.sin(2 * np.pi * frequency_ratio * np.arange(length) + 0.1)
    levels1 = np.array([-1, -1 / 3, 1 / 3, 1])
    levels2 = (2 * np.arange(8) - 7) / 7
    state1 = state2 = 0.0
    y1 = np.zeros(length)
    y2 = np.zeros(length)
    for n in range(length):
        y1[n] = levels1[np.argmin(np.abs(levels1 - state1))]
        error1 = y1[n] - state1
        y2[n] = levels2[np.argmin(np.abs(levels2 - state2))]
        state1 += x[n] - y1[n]
        state2 += -2 * error1 - y2[n]
    # out = z^-1 y1 + (1 - z^-1) y2 / 2 leaves only the shaped stage-2 error
    out = np.zeros(length)
    out[1:] = y1[:-1] + (y2[1:] - y2[:-1]) / 2
    return out


def blackman_harris_sndr(out, tone_bin, band_bins, guard=4):
    """Long-record reference: 4-term Blackman-Harris, every in-band bin."""
    n = np.arange(out.size)
    angle = 2 * np.pi * n / out.size
    window = (0.35875 - 0.48829 * np.cos(angle) + 0.14128 * np.cos(2 * angle)
              - 0.01168 * np.cos(3 * angle))
    power = np.abs(np.fft.rfft(out * window)) ** 2
    bins = np.arange(1, band_bins + 1)
    near = np.abs(bins - tone_bin) <= guard
    return 10 * np.log10(power[bins[near]].sum() / power[bins[~near]].sum()
                         * (band_bins - guard * 2 - 1) / band_bins)


def test_hann_power_of_tone():
    print("checking the power of a coherent tone")
    power = hann_power(tone(256, 5, 0.6))
    assert power[4:7].sum() == pytest.approx(0.18, rel=1e-9)
    assert power[:4].sum() + power[7:].sum() < 1e-20


def test_sndr_known_answer():
    print("tone in bin 5, noise tones in bins 8 and 11, DC and bin 30 ignored")
    record = tone(256, 5, 0.5) + tone(256, 8, 2e-3, 1.0) + tone(256, 11, 1e-3, 2.0)
    # an out-of-band tone and DC must not count
    record += tone(256, 30, 0.1) + 0.05
    signal = 0.5 ** 2 / 2
    noise = (2e-3 ** 2 / 2 + 1e-3 ** 2 / 2) * 12 / 8
    expected = 10 * np.log10(signal / noise)
    assert sndr_db(record, 5) == pytest.approx(expected, abs=0.01)


def test_sndr_noise_in_bins_2_and_3_counts():
    print("noise tone in bins 2 and 3 only")
    # a tone in bin 2 spreads into bins 1 to 3, and bin 1 is not counted
    record = tone(256, 5, 0.5) + tone(256, 2, 1e-3)
    counted = 1e-3 ** 2 / 2 * (0.25 + 0.0625) / 0.375
    expected = 10 * np.log10(0.5 ** 2 / 2 / (counted * 12 / 8))
    assert sndr_db(record, 5) == pytest.approx(expected, abs=0.01)


def test_sndr_long_record_scales_bins():
    print("1024 samples, bins scaled by 4")
    record = tone(1024, 21, 0.5) + tone(1024, 33, 2e-3) + tone(1024, 45, 1e-3)
    record += tone(1024, 60, 0.1)
    expected = 10 * np.log10(0.5 ** 2 / 2 / ((2e-3 ** 2 + 1e-3 ** 2) / 2 * 12 / 8))
    assert sndr_db(record, 21) == pytest.approx(expected, abs=0.01)


def test_sndr_of_ideal_mash_against_long_record():
    print("ideal 1-1 MASH, 65536 samples at bin 5 of 256")
    out = ideal_mash(65536, 0.5 * 10 ** (-6 / 20) * 2, 5 / 256)
    long_record = blackman_harris_sndr(out, 5 * 256, 65536 // 20)

    # average the noise of the 256-sample figure over the whole stream
    ratios = [10 ** (-sndr_db(out[k:k + 256], 5) / 10) for k in range(0, out.size, 256)]
    short_record = -10 * np.log10(np.mean(ratios))
    first = sndr_db(out[:256], 5)
    print(f"long record {long_record:.2f} dB, 256 samples {short_record:.2f} dB"
          f" (first window {first:.2f} dB)")
    assert 0.5 < long_record - short_record < 3.5
    assert -1.0 < long_record - first < 6.0


@pytest.mark.parametrize("record", [[], [np.nan] * 256, np.zeros((2, 256)), np.ones(300)])
def test_sndr_garbled_input_raises(record):
    print("garbled record must raise")
    with pytest.raises(ValueError):
        sndr_db(record, 5)


def test_sndr_signal_outside_band_raises():
    print("tone bin outside the band must raise")
    with pytest.raises(ValueError):
        sndr_db(tone(256, 5, 0.5), 12)


def lagged_record(length, amplitude, lag_weights, seed=3):
    rng = np.random.default_rng(seed)
    e1 = rng.uniform(-0.09, 0.09, length)
    n = np.arange(length)
    v1 = 0.01 + amplitude * np.sin(2 * np.pi * 0.02 * n + 0.7)
    for lag, weight in lag_weights.items():
        v1[lag:] += weight * e1[:length - lag]
    return v1, e1


@pytest.mark.parametrize("weights", [{1: -0.5, 2: -0.3}, {1: -0.3, 2: -0.5}])
def test_tone_fit_with_e1_content(weights):
    print(f"tone of 4 mV under e1 content with lag weights {weights}")
    v1, e1 = lagged_record(250, 4e-3, weights)
    amplitude, coefficients = tone_fit(v1, e1, 0.02)
    assert amplitude == pytest.approx(4e-3, rel=1e-6)
    assert coefficients[3 + 1] == pytest.approx(weights[1], abs=1e-6)
    assert coefficients[3 + 2] == pytest.approx(weights[2], abs=1e-6)
    assert suppression_db(v1, e1, 0.02, 0.4) == pytest.approx(40.0, abs=1e-4)


def test_tone_fit_with_residual_noise():
    print("tone of 4 mV with noise outside the regressors")
    v1, e1 = lagged_record(250, 4e-3, {1: -0.5, 2: -0.5})
    v1 = v1 + np.random.default_rng(8).normal(0, 1e-4, v1.size)
    amplitude, _ = tone_fit(v1, e1, 0.02)
    assert amplitude == pytest.approx(4e-3, rel=0.05)


def test_tone_fit_garbled_input_raises():
    print("garbled tone-fit input must raise")
    v1, e1 = lagged_record(250, 4e-3, {1: -0.5})
    with pytest.raises(ValueError):
        tone_fit(v1[:-1], e1, 0.02)
    with pytest.raises(ValueError):
        tone_fit(np.where(np.arange(250) == 9, np.nan, v1), e1, 0.02)
    with pytest.raises(ValueError):
        tone_fit(v1[:20], e1[:20], 0.02)
    with pytest.raises(ValueError):
        tone_fit(v1, e1, 0.6)
    with pytest.raises(ValueError):
        suppression_db(v1, e1, 0.02, 0.0)


# Tap gain error of the noise cancellation

@pytest.fixture(scope="module")
def model_record():
    from coarsemash.model_sndr import HISTORY, tone_bin
    from coarsemash.modulator import Modulator
    from coarsemash.ncf import calibrate
    from coarsemash.parameters import LoopParameters

    params = LoopParameters.nominal(0)
    length = 4096
    signal_bin = tone_bin(length)
    record = Modulator(params).simulate(params.full_scale * 10 ** (-6 / 20),
                                        signal_bin / (length * params.period), length + HISTORY)
    taps = calibrate(record.c1, record.c2, signal_bins=signal_bin, fft_size=length).coefficients
    return record.c1, record.c2, taps, signal_bin, length


def test_calibrated_taps_have_no_gain_error(model_record):
    c1, c2, taps, signal_bin, length = model_record
    print("fitting the gain of calibrated taps on a 4096-sample model record")
    assert abs(tap_gain_error_pct(c1, c2, taps, signal_bin, length)) < 2.0


@pytest.mark.parametrize("scale", [1.15, 0.87])
def test_known_tap_gain_error_is_recovered(model_record, scale):
    c1, c2, taps, signal_bin, length = model_record
    print(f"fitting taps scaled by {scale}")
    reference = 1 + tap_gain_error_pct(c1, c2, taps, signal_bin, length) / 100
    error = tap_gain_error_pct(c1, c2, taps * scale, signal_bin, length)
    assert error == pytest.approx(100 * (reference / scale - 1), abs=0.01)
    assert error == pytest.approx(100 * (1 / scale - 1), abs=2.5)
    rounded = tap_gain_error_pct(c1, c2, np.round(taps * scale).astype(int), signal_bin, length)
    assert rounded == pytest.approx(error, abs=0.5)


def test_tap_gain_fit_on_a_bench_record(model_record):
    from coarsemash.model_sndr import HISTORY
    from coarsemash.modulator import Modulator
    from coarsemash.parameters import LoopParameters

    _, _, taps, _, _ = model_record
    print("fitting on a 256-sample record with the tone in bin 5")
    params = LoopParameters.nominal(0)
    record = Modulator(params).simulate(params.full_scale * 10 ** (-6 / 20),
                                        5 / (256 * params.period), 256 + HISTORY)
    error = tap_gain_error_pct(record.c1, record.c2, taps, 5)
    assert abs(error) < 12
    assert tap_gain_error_pct(record.c1, record.c2, taps * 1.3, 5) < error - 15


def test_tap_gain_fit_rejects_garbled_input(model_record):
    c1, c2, taps, signal_bin, length = model_record
    print("checking that garbled records and taps are refused")
    bad = c1.astype(float)
    bad[10] = np.nan
    with pytest.raises(ValueError):
        tap_gain_error_pct(bad, c2, taps, signal_bin, length)
    with pytest.raises(ValueError):
        tap_gain_error_pct(c1 + 4, c2, taps, signal_bin, length)
    with pytest.raises(ValueError):
        tap_gain_error_pct(c1[:-1], c2, taps, signal_bin, length)
    with pytest.raises(ValueError):
        tap_gain_error_pct(c1, c2, taps[:5], signal_bin, length)
    with pytest.raises(ValueError):
        tap_gain_error_pct(c1[:length], c2[:length], taps, signal_bin, length)
    with pytest.raises(ValueError):
        tap_gain_error_pct(c1, c2, taps, 1, length)
    with pytest.raises(ValueError):
        tap_gain_error_pct(c1, np.full_like(c2, 3), taps, signal_bin, length)
