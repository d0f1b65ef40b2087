# Icarus stimulus, output reading and the logic's reference

import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from coarsemash.logic import (Stimulus, check_built, coefficient_registers, expected_outputs,
                              mismatches, read_outputs, run_vvp, split_figures, thermometer,
                              write_stimulus)

ROOT = Path(__file__).resolve().parents[1]

# reset for two cycles, then taps 0 and 1 written while ten codes run
C1 = [0, 0, 3, 0, 1, 2, 3, 0, 1, 2, 3, 3]
C2 = [0, 0, 7, 0, 0, 0, 0, 0, 0, 0, 3, 4]
# Sample j of the stream after release is the cleared retime register's code 0
# (levels -3, -7), then the codes above; output cycle m shows sample m - 5.
# m=5: 100*-7 = -700 -> -175;  m=6: 100*7 - 200*-7 = 2100 -> 525
# m=7: -700 - 1400 -> -525;    m=8: -700 + 1400 = 700 -> 175
# m=9: 4096*-3 + 700 -> -2897; m=10: 4096*3 + 700 -> 3247; m=11: -2897
HAND_OUTPUT = [0, 0, 0, 0, 0, -175, 525, -525, 175, -2897, 3247, -2897]


def hand_stimulus():
    cycles = len(C1)
    reset = np.zeros(cycles, bool)
    reset[:2] = True
    write = np.zeros(cycles, bool)
    address = np.zeros(cycles, int)
    data = np.zeros(cycles, int)
    write[2:4] = True
    address[3] = 1
    data[2:4] = [100, -200]
    return Stimulus(reset, write, address, data, C1, C2)


def test_thermometer():
    print("thermometer codes of counts")
    assert [thermometer(count, 3) for count in range(4)] == [0, 1, 3, 7]
    assert thermometer(7, 7) == 127
    with pytest.raises(ValueError):
        thermometer(4, 3)


def test_coefficient_registers_follow_the_port():
    print("coefficient writes land on the next edge and reset blocks them")
    stimulus = hand_stimulus()
    registers = coefficient_registers(stimulus)
    assert not registers[:3].any()
    assert registers[3].tolist() == [100, 0, 0, 0, 0, 0, 0, 0]
    assert registers[4].tolist() == [100, -200, 0, 0, 0, 0, 0, 0]

    # a write during reset, or in the cycle of the release edge, is lost
    stimulus.write[:] = False
    stimulus.write[0] = True
    stimulus.data[0] = 2047
    assert not coefficient_registers(stimulus).any()


def test_expected_outputs_hand_computed():
    print("reference output of a short stream after reset")
    assert expected_outputs(hand_stimulus()).tolist() == HAND_OUTPUT


def test_expected_outputs_restart_after_reset():
    print("a second reset clears the history and the taps")
    stimulus = hand_stimulus()
    twice = Stimulus(*[np.concatenate([getattr(stimulus, name)] * 2)
                       for name in ("reset", "write", "address", "data", "c1", "c2")])
    assert expected_outputs(twice).tolist() == HAND_OUTPUT * 2


def test_stimulus_rejects_bad_rows():
    print("bad stimulus must raise")
    stimulus = hand_stimulus()
    with pytest.raises(ValueError):
        Stimulus(~stimulus.reset, stimulus.write, stimulus.address, stimulus.data,
                 stimulus.c1, stimulus.c2)
    with pytest.raises(ValueError):
        Stimulus(stimulus.reset, stimulus.write, stimulus.address, stimulus.data * 30,
                 stimulus.c1, stimulus.c2)
    with pytest.raises(ValueError):
        Stimulus(stimulus.reset, stimulus.write, stimulus.address, stimulus.data,
                 stimulus.c1 + 1, stimulus.c2)
    with pytest.raises(ValueError):
        Stimulus(stimulus.reset, stimulus.write, stimulus.address, stimulus.data,
                 stimulus.c1[:-1], stimulus.c2)


def test_write_stimulus_rows(tmp_path):
    print("stimulus rows as the testbench reads them")
    path = tmp_path / "stimulus.txt"
    write_stimulus(path, hand_stimulus())
    lines = path.read_text().splitlines()
    assert lines[0] == "cycles 12"
    assert lines[1] == "0 0 0 0 0 0"
    assert lines[3] == "1 1 0 100 7 127"
    assert lines[4] == "1 1 1 3896 0 0"
    assert lines[5] == "1 0 0 0 1 0"


def test_read_outputs_signed_and_unknown(tmp_path):
    print("reading signed outputs and unknown bits")
    path = tmp_path / "out.txt"
    path.write_text("0 0000000000000000\n1 1111111111111111\n2 1000000000000000\n"
                    "3 0111111111111111\n4 00000000000x0000\n5 1111110001001110\n")
    values, unknown = read_outputs(path, 6)
    assert values[:4].tolist() == [0, -1, -32768, 32767]
    assert values[5] == -946
    assert unknown.tolist() == [False] * 4 + [True, False]


@pytest.mark.parametrize("text", [
    "0 0000000000000000\n1 000000000000000\n",
    "0 0000000000000000\n2 0000000000000000\n",
    "0 0000000000000000\n1 00000000000000q0\n",
    "0 0000000000000000\n1\n",
    "0 0000000000000000\n",
    "",
])
def test_read_outputs_rejects_garbled_or_short(tmp_path, text):
    print("a garbled or short dump must raise")
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_outputs(path, 2)


def test_read_outputs_missing_file(tmp_path):
    print("a missing dump must raise")
    with pytest.raises(ValueError):
        read_outputs(tmp_path / "none.txt", 2)


def test_mismatches_in_both_orders():
    print("mismatches above and below, and unknown samples")
    expected = np.array([10, 20, 30, -40])
    got = np.array([10, 21, 30, -40])
    assert mismatches(expected, got).tolist() == [1]
    assert mismatches(got, expected).tolist() == [1]
    assert mismatches(expected, expected - np.array([0, 0, 0, 2])).tolist() == [3]
    assert mismatches(expected, expected, [False, False, True, False]).tolist() == [2]
    with pytest.raises(ValueError):
        mismatches(expected, got[:3])


def test_split_figures():
    print("figures of the reset testbench")
    output = "ncf_reset_tb: done\nunknown_outputs = 3\nreset_mismatches = 0\nother = 5\n"
    figures, lines = split_figures(output, ("unknown_outputs", "reset_mismatches"))
    assert figures == {"unknown_outputs": 3, "reset_mismatches": 0}
    assert lines == ["ncf_reset_tb: done", "other = 5"]


@pytest.mark.parametrize("output", [
    "unknown_outputs = 0\n",
    "unknown_outputs = 0\nreset_mismatches = 0\nunknown_outputs = 0\n",
    "unknown_outputs = x\nreset_mismatches = 0\n",
    "",
])
def test_split_figures_rejects_missing_or_garbled(output):
    print("a missing, repeated or garbled figure must raise")
    with pytest.raises(ValueError):
        split_figures(output, ("unknown_outputs", "reset_mismatches"))


def test_check_built(tmp_path):
    print("a missing or stale simulation must raise")
    source = tmp_path / "a.sv"
    target = tmp_path / "a.vvp"
    source.write_text("")
    with pytest.raises(RuntimeError):
        check_built(target, [source])
    target.write_text("")
    os.utime(source, (target.stat().st_mtime + 10,) * 2)
    with pytest.raises(RuntimeError):
        check_built(target, [source])
    os.utime(source, (target.stat().st_mtime - 10,) * 2)
    check_built(target, [source])


def test_logic_matches_hand_output(tmp_path):
    print("Icarus run of the logic on the hand-computed stream")
    compiled = tmp_path / "ncf.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(ROOT / "tb/ncf_tb.sv"),
                    str(ROOT / "rtl/ncf.sv")], check=True, capture_output=True)
    write_stimulus(tmp_path / "stimulus.txt", hand_stimulus())
    run_vvp(compiled, tmp_path, ["+stimulus=stimulus.txt", "+output=out.txt"],
            marker="ncf_tb: 12 cycles dumped")
    values, unknown = read_outputs(tmp_path / "out.txt", 12)
    assert not unknown.any()
    assert values.tolist() == HAND_OUTPUT


def test_testbench_fails_on_garbled_stimulus(tmp_path):
    print("the testbench must stop on a garbled stimulus")
    compiled = tmp_path / "ncf.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(ROOT / "tb/ncf_tb.sv"),
                    str(ROOT / "rtl/ncf.sv")], check=True, capture_output=True)
    (tmp_path / "stimulus.txt").write_text("cycles 3\n0 0 0 0 0 0\n0 0 zero\n")
    with pytest.raises(RuntimeError):
        run_vvp(compiled, tmp_path, ["+stimulus=stimulus.txt", "+output=out.txt"],
                marker="ncf_tb: 3 cycles dumped")
    with pytest.raises(RuntimeError):
        run_vvp(compiled, tmp_path, ["+stimulus=none.txt", "+output=out.txt"])
