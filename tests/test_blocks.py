# Block-simulation fits and the model's amplifiers

import numpy as np
import pytest

from coarsemash.blocks import OtaFit, read_ac, unit_currents, wiring_capacitance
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


def test_ota_fit_refuses_a_gain_without_unity_crossing():
    print("refusing an OTA sweep that never crosses unity")
    frequency = np.logspace(4, 6, 20)
    with pytest.raises(ValueError):
        OtaFit(frequency, single_pole(150.0, 1.5e6, frequency)).unity_hz
    with pytest.raises(ValueError):
        OtaFit(frequency, -single_pole(150.0, 1.5e6, frequency)).second_order(1e6)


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
    log.write_text("unit3_held = 1.0e-06\nunit3_0 = -4.0e-06\nunit3_1 = 7.0e-06\n")
    assert np.allclose(unit_currents(log, "unit3", 2, 1.0), [5e-6, 6e-6])
    assert np.allclose(unit_currents(log, "unit3", 2, 2.0), [10e-6, 12e-6])
    log.write_text("unit3_held = 1.0e-06\nunit3_0 = -4.0e-06\n")
    with pytest.raises(RuntimeError):
        unit_currents(log, "unit3", 2, 1.0)
    log.write_text("unit3_held = nan\nunit3_0 = 1\nunit3_1 = 1\n")
    with pytest.raises(RuntimeError):
        unit_currents(log, "unit3", 2, 1.0)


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


def second_order_gain(frequency):
    s = 2j * np.pi * frequency
    pole, pole2, zero = 2 * np.pi * 1.5e6, 2 * np.pi * 400e6, 2 * np.pi * 250e6
    return 150.0 * (1 - s / zero) / ((1 + s / pole) * (1 + s / pole2)), (pole, pole2, zero)


def test_second_order_fit_recovers_poles_and_zero():
    print("fitting 150 / (1 + s/1.5 MHz)(1 + s/400 MHz) with a right-half-plane zero at 250 MHz")
    frequency = np.logspace(4, 9, 80)
    gain, (pole, pole2, zero) = second_order_gain(frequency)
    dc, c1, b1, b2 = OtaFit(frequency, gain).second_order(100e6)
    assert dc == pytest.approx(150.0, rel=1e-3)
    assert -dc / c1 == pytest.approx(zero, rel=1e-2)
    assert b1 == pytest.approx(1 / pole + 1 / pole2, rel=1e-3)
    assert b2 == pytest.approx(1 / (pole * pole2), rel=1e-2)


def rounding_perturbed(gain, sign):
    """The gain with relative errors of a few units in the last place, of one sign."""
    noise = np.random.default_rng(11).uniform(1, 4, (2, gain.size)) * np.finfo(float).eps
    return gain.real * (1 + sign * noise[0]) + 1j * gain.imag * (1 + sign * noise[1])


@pytest.mark.parametrize("sign", [0, 1, -1])
def test_second_order_fit_refuses_a_rising_gain(sign):
    print(f"refusing a gain that rises with frequency, rounding perturbation sign {sign}")
    frequency = np.logspace(4, 9, 40)
    gain = rounding_perturbed(10.0 * (1 + 1j * frequency / 1e6), sign)
    with pytest.raises(ValueError):
        OtaFit(frequency, gain).second_order(100e6)


@pytest.mark.parametrize("sign", [1, -1])
def test_second_order_fit_ignores_rounding_noise(sign):
    print(f"fitting the two-pole gain with a rounding perturbation of sign {sign}")
    frequency = np.logspace(4, 9, 80)
    gain, (pole, pole2, zero) = second_order_gain(frequency)
    dc, c1, b1, b2 = OtaFit(frequency, rounding_perturbed(gain, sign)).second_order(100e6)
    assert dc == pytest.approx(150.0, rel=1e-3)
    assert b1 == pytest.approx(1 / pole + 1 / pole2, rel=1e-3)


def test_second_order_fit_refuses_a_flat_gain():
    print("refusing a gain with no pole inside the band")
    frequency = np.logspace(4, 9, 40)
    with pytest.raises(ValueError):
        OtaFit(frequency, rounding_perturbed(np.full(frequency.size, 10.0 + 0j), 1)).second_order(100e6)


def test_second_order_ota_matches_its_transfer():
    print("checking the model's OTA rows against A(s) at 20 MHz")
    from coarsemash.modulator import OTA_STATE, STATES, VG, ota_rows
    frequency = np.array([20e6])
    expected, (pole, pole2, zero) = second_order_gain(frequency)
    params = LoopParameters.nominal(0).with_values(
        ota_gain=150.0, ota_second_order=(-150.0 / zero, 1 / pole + 1 / pole2, 1 / (pole * pole2)))
    a = np.zeros((STATES, STATES))
    ota_rows(a, params)
    states = [V1, OTA_STATE]
    s = 2j * np.pi * frequency[0]
    response = np.linalg.solve(s * np.eye(2) - a[np.ix_(states, states)], a[states, VG])[0]
    assert response == pytest.approx(expected[0], rel=1e-9)


def test_wiring_capacitance_sums_the_extracted_net(tmp_path):
    print("VSP wiring of a drawn core: 12 fF to ground and 3 fF to a neighbour")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt s1_core VDD VSS VSP VSN\n"
                       "X0 VSP VSS rppd l=10u w=1u\n"
                       "C0 VSP VSS 12f\nC1 VSN VSP 3.0e-15\nC2 VSN VSS 40f\n.ends\n")
    assert wiring_capacitance(netlist, "s1_core", "VSP") == pytest.approx(15e-15, rel=1e-9, abs=0)
    assert wiring_capacitance(netlist, "s1_core", "VSN") == pytest.approx(43e-15, rel=1e-9, abs=0)


def test_wiring_capacitance_of_the_schematic_core_is_zero(tmp_path):
    print("schematic core: the level file holds no wiring capacitor")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ota VDD VSS\n.ends\n")
    assert wiring_capacitance(netlist, "s1_core", "VSP") == 0.0


def test_wiring_capacitance_refuses_a_garbled_value(tmp_path):
    print("a capacitor value that is no number must fail")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt s1_core VSP VSS\nC0 VSP VSS twelve\n.ends\n")
    with pytest.raises(ValueError):
        wiring_capacitance(netlist, "s1_core", "VSP")
