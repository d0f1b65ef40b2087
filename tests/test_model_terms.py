# Error and noise terms of the model

import numpy as np
import pytest

from coarsemash.blocks import band_noise_density, gm2_excess, trip_points
from coarsemash.model_sndr import error_breakdown, ideal_output, run_model
from coarsemash.modulator import Modulator
from coarsemash.parameters import LoopParameters
from coarsemash.suppression import model_run
from coarsemash.modulator import input_suppression_linear


def write_sweep(path, x, columns):
    data = np.column_stack([np.column_stack([x, y]) for y in columns])
    np.savetxt(path, data)


def test_trip_points_found_in_order(tmp_path):
    print("zero crossings of three preamplifier outputs")
    x = np.linspace(-0.3, 0.3, 601)
    path = tmp_path / "flash.txt"
    # one rising and two falling outputs, listed out of order
    write_sweep(path, x, [2.0 * (x - 0.19), -(x + 0.185), -3.0 * (x - 0.004)])
    assert np.allclose(trip_points(path, 3), [-0.185, 0.004, 0.19], atol=1e-9)
    with pytest.raises(ValueError):
        trip_points(path, 7)
    write_sweep(path, x, [x + 1.0, x, x - 0.1])
    with pytest.raises(ValueError):
        trip_points(path, 3)
    path.write_text("0 1\n")
    with pytest.raises(ValueError):
        trip_points(path, 3)


def test_gm2_excess_of_a_cubic(tmp_path):
    print("Gm2 with a known cubic compression")
    gm, cubic = 100e-6, 40e-6
    v1 = np.linspace(-0.6, 0.6, 241)
    current = gm * v1 - cubic * v1 ** 3
    # the range where the chord stays within 2 %: cubic v^2 / gm = 0.02
    expected = np.sqrt(0.02 * gm / cubic)
    for sign in (1, -1):
        path = tmp_path / f"sweep{sign}.txt"
        np.savetxt(path, np.column_stack([v1, sign * current / 2002]))
        excess, slope, linear_range = gm2_excess(path, gm)
        assert slope == pytest.approx(gm, rel=1e-3)
        assert abs(linear_range - expected) <= 0.006
        assert np.polyval(excess, 0.4) == pytest.approx(-cubic * 0.4 ** 3, rel=0.01)
        assert np.polyval(excess, 0.0) == 0.0
    with pytest.raises(ValueError):
        gm2_excess(tmp_path / "sweep1.txt", 2 * gm)
    (tmp_path / "bad.txt").write_text("0 nan\n" * 30)
    with pytest.raises(ValueError):
        gm2_excess(tmp_path / "bad.txt", gm)


def test_band_noise_density_refers_to_vg():
    print("flat output noise over a flat transfer")
    frequency = np.logspace(5, 8, 61)
    noise = np.full(frequency.size, 2e-7)
    transfer = np.full(frequency.size, 1e5 + 0j)
    assert band_noise_density(frequency, noise, frequency, transfer, 5e6) == pytest.approx(4e-24)
    # a transfer twice as large halves the current
    assert band_noise_density(frequency, noise, frequency, 2 * transfer, 5e6) == pytest.approx(1e-24)
    with pytest.raises(ValueError):
        band_noise_density(frequency, noise, frequency, transfer, 200e6)


def test_dac_units_enter_the_drive():
    print("drive of each DAC1 code with one unit 1 % strong")
    params = LoopParameters.nominal(0).with_values(dac1_mismatch=(0.01, 0.0, 0.0))
    drive = Modulator(params).drive[:, 4, 0] / params.i_unit1
    assert np.allclose(drive, [3.01, 0.99, -1.01, -3.01])
    params = LoopParameters.nominal(0).with_values(dac3_mismatch=(0.0,) * 6 + (-0.02,))
    drive = Modulator(params).drive[2, :, 2] / params.i_unit3
    assert drive[7] == pytest.approx(-6.98) and drive[0] == pytest.approx(6.98)


def test_noise_currents_have_the_density():
    print("variance of the held noise currents")
    params = LoopParameters.nominal(0).with_values(noise_density=4e-24)
    model = Modulator(params)
    first, second = model.noise_currents(200000, seed=5)
    assert np.var(first) == pytest.approx(4e-24 / (2 * model.first), rel=0.02)
    assert np.var(second) == pytest.approx(4e-24 / (2 * model.second), rel=0.02)
    assert model.noise_currents(10, seed=None) is None


def test_breakdown_sees_each_term():
    print("error breakdown with a strong DAC1 unit error, and without")
    params = LoopParameters.nominal(0)
    full, terms = error_breakdown(params, -3.0, 4096, noise_seed=1)
    assert terms["DAC unit errors"] is None and terms["thermal noise"] is None
    assert terms["Gm2 distortion"] is None
    bad = params.with_values(dac1_mismatch=(0.02, -0.01, -0.01), noise_density=(100e-9 / 20e3) ** 2)
    worse, terms = error_breakdown(bad, -3.0, 4096, noise_seed=1)
    assert worse.sndr_db < full.sndr_db - 6
    assert terms["DAC unit errors"] > terms["quantization"]
    assert terms["thermal noise"] is not None


def test_ideal_taps_beat_the_quantized_ones():
    print("unquantized 16 taps leave less noise than the calibrated 12-bit taps")
    run = run_model(LoopParameters.nominal(0), -3.0, 4096)
    ideal = ideal_output(run.record.c1, run.record.c2, run.signal_bin, 4096)
    from coarsemash.measure import sndr_db
    assert sndr_db(ideal, run.signal_bin) >= run.sndr_db - 0.1


def test_model_suppression_matches_the_linear_figure():
    print("model suppression from the tone fit against the linear transfer")
    params = LoopParameters.nominal(0)
    measured, residue, peak = model_run(params)
    assert measured == pytest.approx(input_suppression_linear(params, 2e6), abs=1.5)
    assert 0 < peak < params.full_scale


def test_parameters_round_trip(tmp_path):
    print("parameters saved and loaded again")
    params = LoopParameters.nominal(1).with_values(dac1_mismatch=(0.001, -0.002, 0.001),
                                                   gm2_excess=(1e-6, 0.0, -3e-5, 0.0, 0.0, 0.0))
    params.save(tmp_path / "p.json")
    assert LoopParameters.load(tmp_path / "p.json") == params
    (tmp_path / "bad.json").write_text('{"mode": 0, "colour": 3}')
    with pytest.raises(ValueError):
        LoopParameters.load(tmp_path / "bad.json")


def test_cross_node_capacitance_acts_as_a_larger_cross_resistor():
    print("shunt at the cross node against the equivalent branch without it")
    from coarsemash.modulator import v1_input_transfer
    base = LoopParameters.nominal(0)
    shunt = 0.1e-12
    with_node = base.with_values(c_cross_node=shunt)
    equivalent = base.with_values(r_cross=base.r_cross * (1 + shunt / base.c_cross))
    for frequency in (0.5e6, 2e6, 4e6):
        assert v1_input_transfer(with_node, frequency) == pytest.approx(
            v1_input_transfer(equivalent, frequency), rel=1e-9, abs=1e-12)
    assert abs(v1_input_transfer(with_node, 2e6) - v1_input_transfer(base, 2e6)) > 1e-3
