# Loop-gain and operating-point check tests

import numpy as np
import pytest

from coarsemash.probe import (combine_sides, fell_back, level_faults, loop_gain, nodeset_lines, phase_margin,
                              read_operating_point, split_net, worst_headroom)


def two_pole_loop(frequency, gain=1e3, first=1e3, second=1e7):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def injections(gain, driver_ohm, load_ohm):
    """Both injections into a driver (-gain v_load behind driver_ohm) and a load to ground."""
    # voltage probe from load to driver: v_load - v_driver = 1
    v_load = 1 / (1 + gain + driver_ohm / load_ohm)
    v_driver = v_load - 1
    # current probe: 1 A into the load node, i(vp) is the share taken by the driver
    node = 1 / (1 / load_ohm + (1 + gain) / driver_ohm)
    share = node * (1 + gain) / driver_ohm
    return v_driver, v_load, share


def test_double_injection_sees_through_the_loading():
    print("driver impedance and load make no difference to the loop gain")
    frequency = np.logspace(2, 10, 161)
    gain = two_pole_loop(frequency)
    driver_ohm = 5e3 * (1 + 2j * np.pi * frequency * 1e-9)
    load_ohm = 20e3 / (1 + 2j * np.pi * frequency * 20e3 * 1e-12)
    expected = gain * load_ohm / (load_ohm + driver_ohm)
    measured = loop_gain(*injections(gain, driver_ohm, load_ohm))
    assert np.allclose(measured, expected, rtol=1e-6)
    print("the voltage ratio alone would read the unloaded gain, which is wrong here")
    v_driver, v_load, _ = injections(gain, driver_ohm, load_ohm)
    assert not np.allclose(-v_driver / v_load, expected, rtol=0.05)


def test_two_pole_margin():
    print("two poles: unity near sqrt(gain x p1 x p2) gives the textbook margin")
    frequency = np.logspace(2, 10, 321)
    loop = two_pole_loop(frequency, gain=1e3, first=1e3, second=1e6)
    margin, unity, low = phase_margin(frequency, loop)
    expected_unity = 786e3
    assert unity == pytest.approx(expected_unity, rel=0.02)
    assert margin == pytest.approx(180 - 90 - np.degrees(np.arctan(unity / 1e6)), abs=0.5)
    assert low == pytest.approx(60, abs=0.1)


def test_inverted_loop_reads_negative_margin():
    print("a loop with the wrong sign has no margin left")
    frequency = np.logspace(2, 10, 321)
    margin, _, _ = phase_margin(frequency, -two_pole_loop(frequency))
    assert margin < -90


def test_loop_without_crossing_fails():
    frequency = np.logspace(2, 4, 21)
    with pytest.raises(ValueError):
        phase_margin(frequency, np.full(21, 10.0 + 0j))
    with pytest.raises(ValueError):
        phase_margin(frequency, np.full(21, np.nan + 0j))


def test_fallback_line_is_found():
    print("the transient operating point line fails the bench")
    assert fell_back("Warning: Dynamic gmin stepping failed\nTransient op started\n")
    assert not fell_back("Doing analysis at TEMP = 27\nNo. of Data Rows : 1\n")


def test_level_windows():
    print("levels outside their window or missing are reported")
    windows = {"vg_cm": (0.24, 0.48), "v1_diff": (-1e-3, 1e-3)}
    assert level_faults({"vg_cm": 0.36, "v1_diff": 2e-5}, windows) == []
    faults = level_faults({"vg_cm": 0.36, "v1_diff": -1.0}, windows)
    assert len(faults) == 1 and faults[0].startswith("v1_diff")
    assert level_faults({"vg_cm": float("nan")}, windows) == ["vg_cm missing", "v1_diff missing"]


def test_worst_headroom_sorts_and_refuses_empty():
    rows = [("a", 0.2), ("b", -0.01), ("c", 0.05)]
    assert worst_headroom(rows, 2) == [("b", -0.01), ("c", 0.05)]
    with pytest.raises(ValueError):
        worst_headroom([])


def test_split_net_moves_only_chosen_pins():
    print("the sense resistor leaves OUTP; the output device stays")
    text = """.subckt amp OUTP VSS
XM5 OUTP X1 VSS VSS sg13_lv_nmos w=1u l=1u
XRS1 OUTP VCMS VSS rppd w=1u l=10u
.ends
"""
    broken = split_net(text, "amp", "OUTP", devices=["RS1"], suffix="p")
    assert ".subckt amp_p OUTP VSS OUTP_BREAK" in broken
    assert "XRS1 OUTP_BREAK VCMS VSS rppd" in broken
    assert "XM5 OUTP X1" in broken
    with pytest.raises(ValueError):
        split_net(text, "amp", "OUTP", devices=["RS9"])


RAW = """Title: * bench
Plotname: Operating Point
Flags: real
No. Variables: 4
No. Points: 1
Variables:
	0	v(vdd)	voltage
	1	v(xota.x1)	voltage
	2	v(n.xota.xm1.nsg13_lv_pmos#gp)	voltage
	3	i(vdd)	current
Values:
 0	1.200000000000000e+00
	4.500000000000000e-01
	3.000000000000000e-01
	-1.000000000000000e-03
"""


def test_operating_point_keeps_circuit_nodes(tmp_path):
    print("node voltages come back by name; device-internal nodes and currents are left out")
    path = tmp_path / "op.raw"
    path.write_text(RAW)
    voltages = read_operating_point(path)
    assert voltages == {"vdd": 1.2, "xota.x1": 0.45}
    card = nodeset_lines(voltages)
    assert card.splitlines() == [".nodeset", "+ v(vdd)=1.2", "+ v(xota.x1)=0.45"]


def test_garbled_operating_point_fails(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(RAW.replace("\t-1.000000000000000e-03\n", ""))
    with pytest.raises(ValueError):
        read_operating_point(path)
    path.write_text("binary junk")
    with pytest.raises(ValueError):
        read_operating_point(path)
    with pytest.raises(ValueError):
        nodeset_lines({})


def test_sides_combine_by_mode():
    print("a differential drive reads twice one side; a common-mode drive cancels in the difference")
    one = np.array([1.0 + 0.5j])
    voltages = [one, -one, 2 * one, -2 * one]
    currents = [0.3 * one, -0.3 * one]
    driver, load, current = combine_sides(voltages, currents, -1)
    assert np.allclose([driver, load, current], [2 * one, 4 * one, 0.3 * one])
    driver, load, current = combine_sides(voltages, currents, 1)
    assert np.allclose([driver, load, current], [0, 0, 0])
    assert combine_sides([one, 2 * one], [one], None) == (one, 2 * one, one)
    with pytest.raises(ValueError):
        combine_sides(voltages[:3], currents, -1)
