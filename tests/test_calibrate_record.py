# Production calibration command

import numpy as np
import pytest

from coarsemash.calibrate_record import main, read_record, register_words
from coarsemash.model_sndr import HISTORY, tone_bin
from coarsemash.modulator import Modulator
from coarsemash.ncf import calibrate
from coarsemash.parameters import LoopParameters

CYCLES = 2048


@pytest.fixture(scope="module")
def record():
    print("model record for the calibration command")
    params = LoopParameters.nominal(0)
    signal_bin = tone_bin(CYCLES)
    run = Modulator(params).simulate(params.full_scale * 10 ** (-3 / 20),
                                     signal_bin / (CYCLES * params.period), CYCLES + HISTORY)
    return run.c1, run.c2, signal_bin


def write(path, c1, c2):
    path.write_text("# D1 D2\n" + "".join(f"{a} {b}\n" for a, b in zip(c1, c2)))


def test_command_writes_the_calibrated_words(tmp_path, record):
    c1, c2, signal_bin = record
    write(tmp_path / "capture.txt", c1, c2)
    assert main([str(tmp_path / "capture.txt"), str(tmp_path / "ncf.reg")]) == 0
    lines = [line.split() for line in (tmp_path / "ncf.reg").read_text().splitlines()
             if not line.startswith("#")]
    expected = calibrate(c1, c2, signal_bins=signal_bin).coefficients
    assert [int(line[2]) for line in lines] == expected.tolist()
    assert [int(line[1], 16) for line in lines] == register_words(expected)
    assert [int(line[0]) for line in lines] == list(range(8))


def test_register_words_are_twos_complement():
    assert register_words([-1, -2048, 2047, 0, 5]) == [0xFFF, 0x800, 0x7FF, 0, 5]


@pytest.mark.parametrize("damage", ["truncated", "garbled", "short", "range", "missing", "empty"])
def test_bad_records_fail_and_write_nothing(tmp_path, record, damage):
    print(f"a {damage} record must fail")
    c1, c2, _ = record
    capture = tmp_path / "capture.txt"
    write(capture, c1, c2)
    text = capture.read_text()
    if damage == "truncated":
        capture.write_text(text[: len(text) // 2 - 1].rstrip("\n") + "\n3")
    elif damage == "garbled":
        capture.write_text(text.replace("\n2 ", "\n2x ", 1))
    elif damage == "short":
        write(capture, c1[:900], c2[:900])
    elif damage == "range":
        capture.write_text(text + "4 1\n")
    elif damage == "missing":
        capture.unlink()
    elif damage == "empty":
        capture.write_text("# D1 D2\n")
    output = tmp_path / "ncf.reg"
    assert main([str(capture), str(output)]) == 1
    assert not output.exists()
    assert not list(tmp_path.glob(".ncf_*"))


def test_reader_keeps_order(tmp_path):
    (tmp_path / "r.txt").write_text("0 7\n3 0 # comment\n\n1 4\n")
    c1, c2 = read_record(tmp_path / "r.txt")
    assert c1.tolist() == [0, 3, 1] and c2.tolist() == [7, 0, 4]
