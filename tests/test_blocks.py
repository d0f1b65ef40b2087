# Block-simulation fits and the model's amplifiers

import numpy as np
import pytest

from coarsemash.blocks import OtaFit, echoed, read_ac
from coarsemash.modulator import V1, V2, VS, loop_response, noise_transfer
from coarsemash.parameters import LoopParameters


def single_pole(gain, pole_hz, frequency):
    return gain / (1 + 1j * frequency / pole_hz)


def test_ota_fit_reads_gain_and_unity():
    print("fitting a single-pole OTA of 150 and 1.5 MHz")
    frequency = np.logspace(4, 9.3, 60)
    fit = OtaFit(frequency, single_pole(150.0, 1.5e6, frequency))
    assert 20 * np.log10(fit.dc_gain) == pytest.approx(20 * np.log10(150.0), abs=0.01)
    assert fit.unity_hz == pytest.approx(np.sqrt(150.0 ** 2 - 1) * 1.5e6, rel=0.01)
    gain, pole = fit.single_pole(100e6)
    assert gain == pytest.approx(150.0, rel=1e-3)
    assert pole == pytest.approx(2 * np.pi * 1.5e6, rel=1e-3)


def test_ota_fit_refuses_a_gain_without_unity_crossing():
    print("refusing an OTA sweep that never crosses unity")
    frequency = np.logspace(4, 6, 20)
    with pytest.raises(ValueError):
        OtaFit(frequency, single_pole(150.0, 1.5e6, frequency)).unity_hz
    with pytest.raises(ValueError):
        OtaFit(frequency, -single_pole(150.0, 1.5e6, frequency)).single_pole(1e6)


def test_block_outputs_are_read_or_refused(tmp_path):
    print("reading an AC sweep and echoed values, and refusing broken ones")
    sweep = tmp_path / "sweep.txt"
    frequency = np.logspace(4, 8, 12)
    np.savetxt(sweep, np.column_stack([frequency, frequency * 0 + 2.0, frequency * 0 - 1.0]))
    read_frequency, value = read_ac(sweep)
    assert np.allclose(read_frequency, frequency) and np.allclose(value, 2 - 1j)
    (tmp_path / "short.txt").write_text("1 2 3\n")
    with pytest.raises(ValueError):
        read_ac(tmp_path / "short.txt")

    log = tmp_path / "deck.log"
    log.write_text("unit3_first = -2.98e-06\nunit3_second = 2.98e-06\n")
    assert echoed(log, "unit3") == [-2.98e-6, 2.98e-6]
    log.write_text("unit3_first = -2.98e-06\n")
    with pytest.raises(RuntimeError):
        echoed(log, "unit3")
    log.write_text("unit3_first = nan\nunit3_second = 1\n")
    with pytest.raises(RuntimeError):
        echoed(log, "unit3")


def test_large_ota_gain_gives_the_ideal_loop():
    print("comparing the ideal integrator with an OTA of 120 dB and 100 GHz")
    ideal = LoopParameters.nominal(0)
    real = ideal.with_values(ota_gain=1e6, ota_pole=2 * np.pi * 1e5, c_vg=0.1e-12)
    frequencies = [0.5e6, 2e6, 5e6]
    nodes = [V1, VS, V2]
    assert np.allclose(loop_response(real, frequencies)[:, nodes], loop_response(ideal, frequencies)[:, nodes],
                       rtol=2e-3)


def test_finite_ota_and_v2_leak_raise_the_in_band_ntf():
    print("checking that a leaky V2 and a finite OTA gain lift both NTFs at 100 kHz")
    ideal = LoopParameters.nominal(0)
    ntf1, ntf2 = noise_transfer(ideal, [1e5])
    leaky = ideal.with_values(g_v2=6e-6, ota_gain=150.0, ota_pole=2 * np.pi * 1.7e6)
    leaky1, leaky2 = noise_transfer(leaky, [1e5])
    assert abs(leaky2[0]) > 3 * abs(ntf2[0])
    assert abs(leaky1[0]) > abs(ntf1[0])
