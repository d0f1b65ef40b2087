# rppd two-port fit

import numpy as np
import pytest

from coarsemash.components import fit_two_port, read_port_currents, resistor_chains
from coarsemash.parameters import LoopParameters

FREQUENCY = np.logspace(np.log10(2e6), np.log10(50e6), 29)


def pi_network(conductance, bridge, first, second, frequency=FREQUENCY):
    s = 2j * np.pi * frequency
    series = conductance + s * bridge
    return series + s * first, -series, -series, series + s * second


def write_sweep(path, frequency, first, second):
    # ngspice's sign: each source's current flows into its positive node
    columns = [frequency, -first.real, -first.imag, frequency, -second.real, -second.imag]
    np.savetxt(path, np.column_stack(columns))


def test_known_pi_network_is_recovered():
    print("fitting a pi network of 176 kOhm with 16 and 17 fF ends and -5.5 fF bridging")
    known = (1 / 176e3, -5.5e-15, 16e-15, 17e-15)
    fitted = fit_two_port(FREQUENCY, *pi_network(*known))
    assert fitted == pytest.approx(known, rel=1e-6, abs=0)


def test_distributed_line_fits_within_tolerance():
    print("fitting a uniform RC line of 176 kOhm and 33 fF")
    resistance, capacitance = 176e3, 33e-15
    theta = np.sqrt(2j * np.pi * FREQUENCY * resistance * capacitance)
    y11 = theta / np.tanh(theta) / resistance
    y21 = -theta / np.sinh(theta) / resistance
    conductance, bridge, first, second = fit_two_port(FREQUENCY, y11, y21, y21, y11)

    # a line's pi equivalent of first order: C/2 at each end, -C/6 across
    assert conductance == pytest.approx(1 / resistance, rel=0.03, abs=0)
    assert bridge == pytest.approx(-capacitance / 6, rel=0.05, abs=0)
    assert first == pytest.approx(capacitance / 2, rel=0.05, abs=0)
    assert second == pytest.approx(first, rel=1e-9, abs=0)


def test_sweep_file_round_trip(tmp_path):
    print("reading both port currents back from a written sweep")
    known = (1 / 20e3, -1.8e-15, 5.7e-15, 5.7e-15)
    y11, y21, y12, y22 = pi_network(*known)
    write_sweep(tmp_path / "line_a.txt", FREQUENCY, y11, y21)
    write_sweep(tmp_path / "line_b.txt", FREQUENCY, y12, y22)
    frequency, first, transfer = read_port_currents(tmp_path / "line_a.txt")
    _, back, last = read_port_currents(tmp_path / "line_b.txt")
    assert fit_two_port(frequency, first, transfer, back, last) == pytest.approx(known, rel=1e-6, abs=0)


def test_missing_sweep_fails(tmp_path):
    print("a sweep that ngspice never wrote")
    with pytest.raises(FileNotFoundError):
        read_port_currents(tmp_path / "line_a.txt")


def test_garbled_sweeps_fail(tmp_path):
    print("truncated, non-finite, shuffled and unphysical sweeps")
    y11, y21, y12, y22 = pi_network(1 / 176e3, -5.5e-15, 16e-15, 16e-15)

    # one current instead of two
    path = tmp_path / "short.txt"
    np.savetxt(path, np.column_stack([FREQUENCY, y11.real, y11.imag]))
    with pytest.raises(ValueError):
        read_port_currents(path)

    # a value lost
    path = tmp_path / "nan.txt"
    broken = y11.copy()
    broken[7] = np.nan
    write_sweep(path, FREQUENCY, broken, y21)
    with pytest.raises(ValueError):
        read_port_currents(path)

    # frequencies out of order
    with pytest.raises(ValueError):
        fit_two_port(FREQUENCY[::-1], y11, y21, y12, y22)

    # no point inside the band
    with pytest.raises(ValueError):
        fit_two_port(FREQUENCY * 100, y11, y21, y12, y22)

    # noise that no pi network explains
    generator = np.random.default_rng(7)
    scramble = 1 + 0.5 * generator.standard_normal(FREQUENCY.size)
    with pytest.raises(ValueError):
        fit_two_port(FREQUENCY, y11 * scramble, y21, y12, y22)

    # a short across the ports instead of a resistor
    with pytest.raises(ValueError):
        fit_two_port(FREQUENCY, -y11, -y21, -y12, -y22)


def test_segments_group_into_one_resistor():
    print("eight segments of one RDAC2 unit and a resistor drawn whole")
    unit = ("rppd", ["a", "b", "VSS"], {"w": "0.5e-6", "l": "43.01e-6", "b": "0", "m": "1"})
    devices = {("dac2", f"RD0P_{k}"): unit for k in range(1, 9)}
    devices[("s1_filter", "RINP")] = ("rppd", ["a", "b", "VSS"], {"w": "1e-6", "l": "77e-6"})
    devices[("dac2", "CD0P")] = ("cap_cmim", ["a", "b"], {"w": "3.6e-6", "l": "3.6e-6"})
    chains = resistor_chains(devices)
    assert set(chains) == {("dac2", "RD0P"), ("s1_filter", "RINP")}
    assert chains[("dac2", "RD0P")][1] == 8
    assert chains[("s1_filter", "RINP")][1] == 1


def test_line_capacitances_reach_the_nodes():
    print("VS, the middle node and the DAC2 kick with and without rppd capacitance")
    plain = LoopParameters.nominal(0)
    line = (-5.0e-15, 16.0e-15, 16.0e-15)
    loaded = plain.with_values(r_dac2_line=line, r_trim_line=(line, line, line))

    # code 4: legs 0 and 1 hang open from VS, leg 2 bridges to the middle node
    assert loaded.trim_on == (False, False, True)
    extra = 3 * (line[0] + line[2]) + 2 * (line[1] + line[2]) + line[0] + line[2]
    assert loaded.c_vs_node - plain.c_vs_node == pytest.approx(extra, rel=1e-9, abs=0)
    assert loaded.c_ff_node - plain.c_ff_node == pytest.approx(line[0] + line[1], rel=1e-9, abs=0)
    assert loaded.c_dac2_coupling == pytest.approx(plain.c_dac2_unit + line[0], rel=1e-9, abs=0)


def test_line_capacitances_survive_a_saved_run(tmp_path):
    print("saving and loading nested line tuples")
    line = (-5.0e-15, 16.0e-15, 16.0e-15)
    params = LoopParameters.nominal(1).with_values(r_trim_line=(line, line, line), r_lf_line=line)
    params.save(tmp_path / "parameters.json")
    assert LoopParameters.load(tmp_path / "parameters.json") == params
