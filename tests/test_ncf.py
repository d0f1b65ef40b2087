# Noise cancellation arithmetic and calibration

import numpy as np
import pytest

from coarsemash.ncf import (D1_DELAY, OUTPUT_MAX, OUTPUT_MIN, STAGE1_GAIN, TAPS,
                            calibrate, ncf_apply)


def test_constants_fit_the_logic():
    print("checking the fixed-point constants")
    assert D1_DELAY == 4 and STAGE1_GAIN == 4096 and TAPS == 8


def test_ncf_apply_hand_computed():
    print("hand-computed output of a short stream")
    c1 = [3, 0, 1, 2, 3, 0, 1, 2, 3, 3]
    c2 = [7, 0, 0, 0, 0, 0, 0, 0, 3, 4]
    h = np.array([100, -200, 0, 0, 0, 0, 0, 7])
    out = ncf_apply(c1, c2, h)
    # D1 = 3 -3 -1 1 3 -3 -1 1 3 3, D2 = 7 -7 -7 -7 -7 -7 -7 -7 -1 1, D1 history zero
    # n=0: 100*7 = 700, (700 + 2) >> 2 = 175
    # n=1: 100*-7 - 200*7 = -2100, (-2098) >> 2 = -525
    # n=2: -700 + 1400 = 700 -> 175
    # n=4: 4096*3 + 700 = 12988 -> 3247
    # n=5: 4096*-3 + 700 = -11588 -> -2897
    # n=7: 4096*1 + 700 + 7*7 = 4845 -> 1211
    # n=8: 4096*3 - 100 + 1400 - 49 = 13539 -> 3385
    # n=9: 4096*-3 + 100 + 200 - 49 = -12037 -> -3009
    assert out.tolist() == [175, -525, 175, 175, 3247, -2897, -849, 1211, 3385, -3009]


def test_ncf_apply_rounds_half_up():
    print("rounding of exact halves")
    h = np.zeros(TAPS, dtype=int)
    h[0] = 1
    # accumulators 4096*D1 + D2 at n >= 4 with D1 = 1: 4097 -> 1024.25, 4103 -> 1025.75
    out = ncf_apply([2] * 6, [4, 4, 4, 4, 4, 7], h)
    assert out[4] == 1024 and out[5] == 1026
    h[0] = 2
    # -2 >> 2 after adding 2: (-2 + 2) >> 2 = 0, and -6 + 2 = -4 -> -1
    assert ncf_apply([1], [3], h)[0] == 0
    h[0] = 6
    assert ncf_apply([1], [3], h)[0] == -1


def test_ncf_apply_full_scale_does_not_overflow():
    print("extreme codes and extreme coefficients")
    # 4096 * 3 + 2048 * 7 * 8 = 126976 -> 31744, and 12288 + 2047 * 56 = 126920 -> 31730
    for value, c1, c2, expected in ((-2048, 3, 0, 31744), (-2048, 0, 7, -31744),
                                    (2047, 3, 7, 31730), (2047, 0, 0, -31730)):
        h = np.full(TAPS, value)
        out = ncf_apply([c1] * 20, [c2] * 20, h)
        assert out[-1] == expected
        assert OUTPUT_MIN <= out.min() and out.max() <= OUTPUT_MAX


def test_ncf_apply_rejects_bad_input():
    print("bad codes and coefficients must raise")
    h = np.zeros(TAPS, dtype=int)
    with pytest.raises(ValueError):
        ncf_apply([0, 4], [0, 0], h)
    with pytest.raises(ValueError):
        ncf_apply([0, 1], [0], h)
    with pytest.raises(ValueError):
        ncf_apply([0, np.nan], [0, 0], h)
    with pytest.raises(ValueError):
        ncf_apply([0, 1], [0, 0], np.full(TAPS, 2048))
    with pytest.raises(ValueError):
        ncf_apply([0, 1], [0, 0], np.zeros(TAPS - 1, dtype=int))


def band_error(taps, ideal, bins=200):
    """Largest relative error of the FIR response over the band."""
    omega = np.linspace(0.002, np.pi / 10, bins)
    basis = np.exp(-1j * np.outer(omega, np.arange(TAPS)))
    return np.max(np.abs(basis @ taps / (basis @ ideal) - 1))


def synthetic_streams(length, tones, leak=0.9, gain=2.2, seed=5):
    """Two error-feedback stages with known leakage.

    Stage 1 has NTF 1 - leak z^-1, stage 2 sees -gain e1 and has
    STF z^-1 and NTF 1 - z^-1. The ideal taps are then
    h[3] = 3 G1 / (7 gain) and h[4] = -leak h[3].
    """
    rng = np.random.default_rng(seed)
    n = np.arange(length)
    x = sum(a * np.sin(2 * np.pi * b * n / length + 0.4) for b, a in tones)
    x = x + rng.normal(0, 1e-3, length)
    c1 = np.zeros(length, dtype=int)
    c2 = np.zeros(length, dtype=int)
    e1_old = e2_old = 0.0
    input2 = 0.0
    for k in range(length):
        v1 = x[k] - leak * e1_old
        c1[k] = np.clip(np.floor((v1 * 3 + 3) / 2 + 0.5), 0, 3)
        e1 = (2 * c1[k] - 3) / 3 - v1
        v2 = input2 - e2_old
        c2[k] = np.clip(np.floor((v2 * 7 + 7) / 2 + 0.5), 0, 7)
        e2 = (2 * c2[k] - 7) / 7 - v2
        input2 = -gain * e1
        e1_old, e2_old = e1, e2
    ideal = np.zeros(TAPS)
    ideal[3] = 3 * STAGE1_GAIN / (7 * gain)
    ideal[4] = -leak * ideal[3]
    return c1, c2, ideal


@pytest.mark.parametrize("tones", [((37, 0.5), (151, 0.05)), ((37, 0.05), (151, 0.5))])
def test_calibration_recovers_known_taps(tones):
    print(f"synthetic stream with tones {tones}")
    c1, c2, ideal = synthetic_streams(4096 + 8, tones)

    # the largest tone is found in either order
    larger = max(tones, key=lambda t: t[1])[0]
    assert calibrate(c1, c2).signal_bins == (larger,)

    # with both tones named the known response comes back within 2 %
    # Eight taps are not all identifiable from a band of fs/20, so the check
    # is on the in-band response rather than on each tap.
    result = calibrate(c1, c2, signal_bins=[t[0] for t in tones])
    print(f"taps {np.round(result.float_taps, 1)}, ideal {np.round(ideal, 1)}")
    assert band_error(result.float_taps, ideal) < 0.02
    assert band_error(result.coefficients, ideal) < 0.02
    assert result.residual_db < -10


def test_calibration_single_tone_found_alone():
    print("single tone, signal bin found by the calibration")
    c1, c2, ideal = synthetic_streams(4096 + 8, ((90, 0.5),))
    result = calibrate(c1, c2)
    assert result.signal_bins == (90,)
    assert band_error(result.coefficients, ideal) < 0.02


def test_calibration_sees_a_wrong_leak():
    print("taps for one leak must not fit a stream with another")
    c1, c2, ideal = synthetic_streams(4096 + 8, ((90, 0.5),), leak=0.8)
    _, _, other = synthetic_streams(64, ((3, 0.5),), leak=0.9)
    result = calibrate(c1, c2)
    assert band_error(result.coefficients, ideal) < 0.02
    assert band_error(other, ideal) > 0.1


def test_calibration_improves_the_output():
    print("output noise with and without the calibrated taps")
    c1, c2, _ = synthetic_streams(4096 + 8, ((37, 0.5),))
    result = calibrate(c1, c2, signal_bins=37)
    window = np.hanning(4097)[:-1]
    band = np.arange(1, 205)
    quiet = band[np.abs(band - 37) > 3]
    plain = np.abs(np.fft.rfft(window * ncf_apply(c1, c2, np.zeros(TAPS, dtype=int))[8:]))
    corrected = np.abs(np.fft.rfft(window * ncf_apply(c1, c2, result.coefficients)[8:]))
    gain = 10 * np.log10(np.sum(plain[quiet] ** 2) / np.sum(corrected[quiet] ** 2))
    print(f"in-band noise drops by {gain:.1f} dB")
    assert gain > 20


def test_calibration_truncated_stream_fails():
    print("truncated stream must fail")
    c1, c2, _ = synthetic_streams(4096 + 8, ((37, 0.5),))
    with pytest.raises(ValueError):
        calibrate(c1[:900], c2[:900])
    with pytest.raises(ValueError):
        calibrate(c1[:4096], c2[:4096], fft_size=4096)
    with pytest.raises(ValueError):
        calibrate(c1, c2[:-1])


def test_calibration_garbled_stream_fails():
    print("NaN or out-of-range codes must fail")
    c1, c2, _ = synthetic_streams(2048 + 8, ((37, 0.5),))
    bad = c1.astype(float)
    bad[100] = np.nan
    with pytest.raises(ValueError):
        calibrate(bad, c2)
    wrong = c2.copy()
    wrong[50] = 8
    with pytest.raises(ValueError):
        calibrate(c1, wrong)
    with pytest.raises(ValueError):
        calibrate(c1, c2, signal_bins=500)
