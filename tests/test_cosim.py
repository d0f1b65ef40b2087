# Logic in the transistor run: deck, register table, record reading and timing

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from coarsemash import cosim, transistor
from coarsemash.ncf import ncf_apply

CASES = Path(__file__).parent / "cases"
PERIOD = 10e-9
TAPS = np.array([900, -700, 300, -120, 60, -30, 15, -2047])

VCD = """$date today $end
$version ngspice 45 $end
$timescale 1 fs $end
$var wire 1 ! b2 $end
$var wire 1 " b1 $end
$var wire 1 # b0 $end
$enddefinitions $end
$dumpvars
0!
0"
0#
$end
#10000000
1!
1#
#20000000
0!
1"
"""


def test_register_table_resets_then_writes_each_tap():
    print("reset held two cycles, then tap k written before the rising edge at (4.5 + k) T")
    taps = np.array([1, -1, 2047, -2048, 0, 5, -5, 100])
    rows = [line.split() for line in cosim.register_table(taps, PERIOD).splitlines()[1:]]
    assert len(rows) == 11
    assert rows[0] == ["0.000000e+00"] + ["0s"] * 17
    assert float(rows[1][0]) == pytest.approx(2.75 * PERIOD) and rows[1][1:3] == ["1s", "0s"]
    for k in range(8):
        time, reset, write, *rest = rows[2 + k]
        assert float(time) == pytest.approx((3.75 + k) * PERIOD)
        assert (reset, write) == ("1s", "1s")
        address = int("".join(state[0] for state in rest[:3]), 2)
        data = int("".join(state[0] for state in rest[3:]), 2)
        assert address == k
        assert data - (4096 if data >= 2048 else 0) == taps[k]
    assert rows[10][1:3] == ["1s", "0s"]


@pytest.mark.parametrize("taps", [TAPS[:7], TAPS.astype(float), np.append(TAPS[:7], 2048)])
def test_register_table_rejects_wrong_taps(taps):
    print("seven taps, float taps or a tap beyond 12 bits fail")
    with pytest.raises(ValueError):
        cosim.register_table(taps, PERIOD)


def test_fill_deck_known_answer_and_checks():
    print("placeholders are filled, and a missing, unused or malformed one fails")
    assert cosim.fill_deck("* t\nr1 a ${node} ${ohms}\n", {"node": "b", "ohms": 50}) == "* t\nr1 a b 50\n"
    with pytest.raises(ValueError):
        cosim.fill_deck("r1 a ${node} ${ohms}\n", {"node": "b"})
    with pytest.raises(ValueError):
        cosim.fill_deck("r1 a ${node} 1\n", {"node": "b", "ohms": 50})
    with pytest.raises(ValueError):
        cosim.fill_deck("r1 a ${node 1\n", {"node": "b"})


def test_modulator_deck_filled_with_the_stimulus_of_the_stage1_deck(tmp_path):
    print("the modulator deck fills completely, with the input driver of the stage-1 deck and a buffered clock")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    deck = cosim.modulator_deck(tmp_path / "header.spice", netlist, 1.2, 1, PERIOD, 0.4, 1.95e6,
                                cosim.logic_stop(288, PERIOD), 4, "registers.txt", tmp_path / "ncf.vvp")
    assert "$" not in deck
    assert deck.splitlines()[0].startswith("* ")
    assert ".param supply=1.2 mode_pin=1 period=1e-08 amplitude=0.4" in deck
    assert f"tstop={293.5 * PERIOD}" in deck
    assert transistor.TRANSIENT_OPTIONS in deck
    assert "set xtrtol=7\nrun\n" in deck
    for name in ("rsp", "rsn", "rclk"):
        assert re.search(rf"^{name} \S+ \S+ {transistor.SOURCE_OHMS}$", deck, re.MULTILINE)
    for name in ("cpinp", "cpinn"):
        value = re.search(rf"^{name} \S+ 0 (\S+)p$", deck, re.MULTILINE).group(1)
        assert float(value) * 1e-12 == pytest.approx(transistor.PIN_FARADS)
    edge = re.search(r"pulse\(\{supply\} 0 0 (\d+)p (\d+)p", deck)
    assert float(edge.group(1)) * 1e-12 == pytest.approx(transistor.CLOCK_EDGE)
    assert f".include {transistor.CLOCK_DRIVER}" in deck
    assert re.search(r"^xclkdrv clkdd 0 clkin clksrc clock_driver$", deck, re.MULTILINE)
    stage1 = transistor.stimulus(1.2, PERIOD, 0.4, 1.95e6)
    assert re.search(rf"^rclk clksrc clk {transistor.SOURCE_OHMS}$", stage1, re.MULTILINE)


def test_clock_driver_is_a_subcircuit_of_kit_devices():
    print("the bench clock buffer: two inverters of sg13_lv devices")
    text = transistor.CLOCK_DRIVER.read_text()
    assert re.search(r"^\.subckt clock_driver vdd vss in out$", text, re.MULTILINE)
    devices = re.findall(r"^x\w+ \w+ \w+ \w+ \w+ (sg13_lv_[np]mos) ", text, re.MULTILINE)
    assert sorted(devices) == ["sg13_lv_nmos"] * 2 + ["sg13_lv_pmos"] * 2


def test_read_vcd_known_answer(tmp_path):
    print("three one-bit signals with their change times in seconds")
    path = tmp_path / "run.vcd"
    path.write_text(VCD)
    signals = cosim.read_vcd(path)
    times, states = signals["b2"]
    assert times.tolist() == pytest.approx([0, 10e-9, 20e-9]) and states == ["0", "1", "0"]
    assert signals["b1"][1] == ["0", "1"] and signals["b1"][0][1] == pytest.approx(20e-9)


@pytest.mark.parametrize("text", [VCD.replace("$timescale 1 fs $end\n", ""),
                                  VCD.replace("1 fs", "1 furlong"),
                                  VCD.replace("1#\n", "1?\n"),
                                  VCD.replace("$var wire 1 ! b2", "$var wire 4 ! b2"),
                                  "$enddefinitions $end\n"])
def test_read_vcd_garbled_fails(tmp_path, text):
    print("no timescale, a bad unit, an unknown signal, a bus or no signal at all fails")
    path = tmp_path / "run.vcd"
    path.write_text(text)
    with pytest.raises(ValueError):
        cosim.read_vcd(path)


def test_read_vcd_missing_file_fails(tmp_path):
    print("a missing record fails")
    with pytest.raises(OSError):
        cosim.read_vcd(tmp_path / "absent.vcd")


def test_bus_most_significant_bit_first_and_signed(tmp_path):
    print("bits b2 b1 b0 read as a signed bus: 0, then 101 = -3, then 011 = 3")
    path = tmp_path / "run.vcd"
    path.write_text(VCD)
    signals = cosim.read_vcd(path)
    values = cosim.bus_at(signals, ["b2", "b1", "b0"], [5e-9, 15e-9, 25e-9], guard=2e-9)
    assert values.tolist() == [0, -3, 3]


@pytest.mark.parametrize("times, names", [([9e-9], ["b2", "b1", "b0"]),
                                          ([15e-9], ["b2", "b1", "absent"]),
                                          ([-1e-9], ["b2", "b1", "b0"])])
def test_bus_unreadable_fails(tmp_path, times, names):
    print("a read next to a change, a missing bit or a read before any value fails")
    path = tmp_path / "run.vcd"
    path.write_text(VCD)
    with pytest.raises(ValueError):
        cosim.bus_at(cosim.read_vcd(path), names, times, guard=2e-9)


def test_bus_unknown_bit_fails(tmp_path):
    print("an unknown bit at a read time fails")
    path = tmp_path / "run.vcd"
    path.write_text(VCD.replace("1#\n", "x#\n"))
    with pytest.raises(ValueError):
        cosim.bus_at(cosim.read_vcd(path), ["b2", "b1", "b0"], [15e-9], guard=2e-9)


def test_logic_output_beyond_the_run_fails(tmp_path):
    print("a read after the end of the run fails instead of returning a stale value")
    path = tmp_path / "run.vcd"
    path.write_text(VCD)
    with pytest.raises(ValueError):
        cosim.logic_output(path, PERIOD, 10, end=12 * PERIOD)


def clock_wave():
    """Four periods of a 1.2 V clock sampled every 10 ps, rising mid-period."""
    time_axis = np.arange(0, 40e-9, 10e-12)
    return time_axis, np.where((time_axis % PERIOD) < PERIOD / 2, 0.0, 1.2)


def test_clock_to_output_from_rising_edges():
    print("bits change 0.3 ns and 0.8 ns after rising clock edges, never measured from a falling one")
    time_axis, clock = clock_wave()
    rise = np.where(time_axis > 5.3e-9, 1.2, 0.0)
    fall = np.where(time_axis > 25.8e-9, 0.0, 1.2)
    shortest, longest = cosim.clock_to_output(time_axis, clock, np.column_stack([rise, fall]), 1.2)
    assert shortest == pytest.approx(0.3e-9, abs=20e-12)
    assert longest == pytest.approx(0.8e-9, abs=20e-12)


def test_clock_to_output_after_a_power_up():
    print("a bit change before the given time does not count")
    time_axis, clock = clock_wave()
    early = np.where(time_axis > 5.9e-9, 1.2, 0.0)
    late = np.where(time_axis > 25.3e-9, 1.2, 0.0)
    bits = np.column_stack([early, late])
    assert cosim.clock_to_output(time_axis, clock, bits, 1.2)[1] == pytest.approx(0.9e-9, abs=20e-12)
    shortest, longest = cosim.clock_to_output(time_axis, clock, bits, 1.2, after=20e-9)
    assert shortest == pytest.approx(0.3e-9, abs=20e-12) and longest == pytest.approx(0.3e-9, abs=20e-12)


def test_power_up_deck_and_operating_point_deck(tmp_path):
    print("the power-up deck skips the operating point, the probe deck holds only one")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    arguments = (tmp_path / "header.spice", netlist, 1.2, 0, PERIOD, 0.4, 1.95e6,
                 cosim.logic_stop(288, PERIOD), 4, "registers.txt", tmp_path / "ncf.vvp")
    normal = cosim.modulator_deck(*arguments)
    power_up = cosim.modulator_deck(*arguments, power_up=True)
    assert re.search(r"^\.tran .*\{tstop\} uic$", power_up, re.MULTILINE)
    assert not re.search(r"uic", normal)
    probe = cosim.operating_point_deck(normal)
    assert ".tran" not in probe and probe.endswith(".control\nop\n.endc\n.end\n")
    assert "d_cosim" in probe
    with pytest.raises(ValueError):
        cosim.operating_point_deck(probe)


def test_clock_to_output_without_changes_fails():
    print("outputs that never change fail")
    time_axis, clock = clock_wave()
    with pytest.raises(ValueError):
        cosim.clock_to_output(time_axis, clock, np.zeros((time_axis.size, 2)), 1.2)


def _decision_sources(c1, c2):
    """PWL sources for thermometer bits that change 2 ns after each rising edge."""
    lines = []
    for prefix, codes, count in (("d1", c1, 3), ("d2", c2, 7)):
        for bit in range(count):
            points, level = ["0 0"], 0.0
            for n, code in enumerate(codes):
                start = (n + 0.5) * PERIOD + 2e-9
                new = 1.2 if code > bit else 0.0
                points.append(f"{start:.4e} {level} {start + 100e-12:.4e} {new}")
                level = new
            lines.append(f"v{prefix}_{bit} {prefix}_{bit} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def test_logic_in_ngspice_matches_python_ncf(tmp_path):
    print("Icarus inside ngspice gives the Python NCF's output, LATENCY_CYCLES later")
    cycles = 40
    generator = np.random.default_rng(7)
    c1 = generator.integers(0, 4, cycles)
    c2 = generator.integers(0, 8, cycles)
    logic = cosim.compile_logic(tmp_path)
    (tmp_path / "registers.txt").write_text(cosim.register_table(TAPS, PERIOD))
    stop = cosim.logic_stop(cycles, PERIOD)
    deck = cosim.fill_deck((CASES / "ncf_cosim.sp").read_text(),
                           dict(decisions=_decision_sources(c1, c2), registers="registers.txt",
                                logic=logic, stop=stop, logic_record="logic.vcd"))
    (tmp_path / "ncf_cosim.cir").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "ncf_cosim.cir"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]

    # after reset and the coefficient writes every sample agrees
    out = cosim.logic_output(tmp_path / "logic.vcd", PERIOD, cycles, end=stop)
    expected = ncf_apply(c1, c2, TAPS)
    settled = 16
    assert out[settled:].tolist() == expected[settled:].tolist()
    assert np.any(out[settled:] != expected[settled - 1:-1])
