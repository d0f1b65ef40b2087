# Loop model

import time

import numpy as np
import pytest

from coarsemash.measure import suppression_db
from coarsemash.model_sndr import model_sndr
from coarsemash.modulator import Modulator, input_suppression_linear, noise_transfer
from coarsemash.parameters import LoopParameters

NTF_TOLERANCE = 0.06


def ntf_error(params):
    fs = 1.0 / params.period
    frequencies = np.linspace(0.01, 0.05, 9) * fs
    ntf1, ntf2 = noise_transfer(params, frequencies)
    ideal = 1 - np.exp(-2j * np.pi * frequencies / fs)
    return np.max(np.abs(ntf1 / ideal - 1)), np.max(np.abs(ntf2 / ideal - 1))


def ideal_loop(mode):
    """Nominal values with C_int at the twelve units that give the ideal loop gain."""
    return LoopParameters.nominal(mode, c_int=0.5e-12 * (2 if mode else 1))


@pytest.mark.parametrize("mode", [0, 1])
def test_ntf_is_first_order_at_half_period_delay(mode):
    print(f"mode {mode}: NTF against 1 - z^-1 up to fs/20")
    stage1, stage2 = ntf_error(ideal_loop(mode))
    print(f"largest relative error {stage1:.3f} (stage 1), {stage2:.3f} (stage 2)")
    assert stage1 < NTF_TOLERANCE
    assert stage2 < NTF_TOLERANCE


def test_ntf_misses_with_a_full_period_delay():
    print("loop delay of nearly one period must leave 1 - z^-1")
    params = LoopParameters.nominal(0)
    late = params.with_values(t_latch=0.49 * params.period)
    stage1, _ = ntf_error(late)
    print(f"largest relative error {stage1:.3f}")
    assert stage1 > 3 * NTF_TOLERANCE


@pytest.mark.parametrize("mode", [0, 1])
def test_input_suppression_with_ideal_components(mode):
    print(f"mode {mode}: suppression at V1, -6 dBFS at 2 MHz (1 MHz in mode 1)")
    params = LoopParameters.nominal(mode)
    frequency = 2e6 if mode == 0 else 1e6
    amplitude = params.full_scale * 10 ** (-6 / 20)
    record = Modulator(params).simulate(amplitude, frequency, 250, warmup=50)
    measured = suppression_db(record.v1, record.e1, frequency * params.period, amplitude)
    linear = input_suppression_linear(params, frequency)
    print(f"tone fit {measured:.1f} dB, linearised loop {linear:.1f} dB")
    assert measured > 50
    assert abs(measured - linear) < 1.0


def test_suppression_drops_with_a_wrong_feedforward_capacitor():
    print("C_FF doubled must cost suppression")
    params = LoopParameters.nominal(0)
    wrong = params.with_values(c_ff=2 * params.c_ff)
    amplitude = params.full_scale / 2
    record = Modulator(wrong).simulate(amplitude, 2e6, 250, warmup=50)
    measured = suppression_db(record.v1, record.e1, 2e6 * params.period, amplitude)
    print(f"tone fit {measured:.1f} dB")
    assert measured < 35


def test_v1_swing_and_run_time():
    print("16384 cycles at -3 dBFS")
    params = ideal_loop(0)
    started = time.process_time()
    record = Modulator(params).simulate(params.full_scale * 10 ** (-3 / 20), 1.959e6, 16384)
    elapsed = time.process_time() - started
    print(f"{elapsed:.1f} s CPU, V1 peak {np.max(np.abs(record.v1)):.3f} V")
    assert elapsed < 20
    assert np.max(np.abs(record.v1)) < 0.36
    assert 0 < record.c2.min() and record.c2.max() < 7


def test_full_scale_input_matches_dac1():
    print("input current at full scale against the DAC1 full scale")
    params = LoopParameters.nominal(0)
    assert params.full_scale / params.r_direct == pytest.approx(3 * params.i_unit1, rel=1e-3)
    assert 2 * params.r_cross * params.c_cross == pytest.approx(params.period, rel=1e-6)


@pytest.mark.parametrize("mode", [0, 1])
def test_model_sndr_at_minus_3_dbfs(mode):
    print(f"mode {mode}: model SNDR at -3 dBFS over 16384 cycles")
    result = model_sndr(LoopParameters.nominal(mode), -3.0, 16384, report=print)
    print(f"SNDR {result['sndr_db']:.2f} dB")
    assert result["sndr_db"] > 55
