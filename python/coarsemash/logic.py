# Icarus runs of the noise-cancellation logic

import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .ncf import COEFFICIENT_BITS, COEFFICIENT_MAX, COEFFICIENT_MIN, OUTPUT_BITS, TAPS, ncf_apply

# The code driven in cycle n reaches the output register at the fourth rising
# edge: falling-edge capture and retime, delay-line input, product register,
# output register. The output dumped in cycle m is therefore sample m - 4.
OUTPUT_LATENCY = 4

# Products are formed one cycle before the output register, from the
# coefficients held in the cycle before that.
COEFFICIENT_LAG = 2

# After reset the delay lines hold zero levels, as ncf_apply's history, but the
# retime registers hold code 0, which enters the lines as one extra sample
# (levels -3 and -7) ahead of the first code driven after release.
RETIME_SAMPLES = 1

D1_BITS = 3
D2_BITS = 7


def thermometer(count, bits):
    if not 0 <= count <= bits:
        raise ValueError(f"count {count} does not fit a {bits}-bit thermometer code")
    return (1 << count) - 1


@dataclass
class Stimulus:
    """One row a cycle, driven just after that cycle's rising edge."""
    reset: np.ndarray
    write: np.ndarray
    address: np.ndarray
    data: np.ndarray
    c1: np.ndarray
    c2: np.ndarray

    def __post_init__(self):
        self.reset = np.asarray(self.reset, dtype=bool)
        self.write = np.asarray(self.write, dtype=bool)
        self.address = np.asarray(self.address, dtype=np.int64)
        self.data = np.asarray(self.data, dtype=np.int64)
        self.c1 = np.asarray(self.c1, dtype=np.int64)
        self.c2 = np.asarray(self.c2, dtype=np.int64)
        cycles = self.reset.size
        for name in ("write", "address", "data", "c1", "c2"):
            if getattr(self, name).shape != (cycles,):
                raise ValueError(f"{name} must hold one entry for each of {cycles} cycles")
        if cycles == 0 or not self.reset[0]:
            raise ValueError("the stimulus must start in reset")
        if self.address.min() < 0 or self.address.max() >= TAPS:
            raise ValueError(f"coefficient addresses must lie in 0 to {TAPS - 1}")
        if self.data.min() < COEFFICIENT_MIN or self.data.max() > COEFFICIENT_MAX:
            raise ValueError(f"coefficients must fit in {COEFFICIENT_BITS} signed bits")
        if self.c1.min() < 0 or self.c1.max() > D1_BITS or self.c2.min() < 0 or self.c2.max() > D2_BITS:
            raise ValueError(f"codes must be counts from 0 to {D1_BITS} and {D2_BITS}")

    @property
    def cycles(self):
        return self.reset.size


def write_stimulus(path, stimulus):
    mask = (1 << COEFFICIENT_BITS) - 1
    lines = [f"cycles {stimulus.cycles}"]
    for row in range(stimulus.cycles):
        lines.append(f"{int(not stimulus.reset[row])} {int(stimulus.write[row])} "
                     f"{stimulus.address[row]} {stimulus.data[row] & mask} "
                     f"{thermometer(stimulus.c1[row], D1_BITS)} {thermometer(stimulus.c2[row], D2_BITS)}")
    Path(path).write_text("\n".join(lines) + "\n")


def coefficient_registers(stimulus):
    """Contents of the coefficient registers during each cycle."""
    registers = np.zeros((stimulus.cycles, TAPS), dtype=np.int64)
    for cycle in range(1, stimulus.cycles):
        # a write lands on the next rising edge, and reset holds every register clear
        registers[cycle] = registers[cycle - 1]
        if stimulus.reset[cycle] or stimulus.reset[cycle - 1]:
            registers[cycle] = 0
        elif stimulus.write[cycle - 1]:
            registers[cycle, stimulus.address[cycle - 1]] = stimulus.data[cycle - 1]
    return registers


def expected_outputs(stimulus):
    """Output dumped in each cycle, from ncf_apply on the codes since the last reset.

    Every output is predicted. Outputs held in reset, and those whose delay
    lines still hold only reset history, are zero.
    """
    registers = coefficient_registers(stimulus)
    expected = np.zeros(stimulus.cycles, dtype=np.int64)

    # find each stretch between a reset release and the next assertion
    starts = [cycle for cycle in range(1, stimulus.cycles)
              if stimulus.reset[cycle - 1] and not stimulus.reset[cycle]]
    for start in starts:
        end = start
        while end < stimulus.cycles and not stimulus.reset[end]:
            end += 1
        c1 = np.concatenate([np.zeros(RETIME_SAMPLES, np.int64), stimulus.c1[start:end]])
        c2 = np.concatenate([np.zeros(RETIME_SAMPLES, np.int64), stimulus.c2[start:end]])

        # one ncf_apply for each coefficient set that some output sees
        references = {}
        for cycle in range(start, end):
            index = cycle - start - OUTPUT_LATENCY + RETIME_SAMPLES
            if index < 0:
                continue
            taps = registers[cycle - COEFFICIENT_LAG]
            key = tuple(taps.tolist())
            if key not in references:
                references[key] = ncf_apply(c1, c2, taps)
            expected[cycle] = references[key][index]
    return expected


def read_outputs(path, cycles):
    """Signed outputs and a mask of samples with an X or Z bit.

    A missing file, a line out of order, a malformed value or a count other
    than the expected one raises ValueError.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    lines = path.read_text().split("\n")
    if lines and lines[-1] == "":
        lines.pop()
    if len(lines) != cycles:
        raise ValueError(f"{path} holds {len(lines)} samples, not {cycles}")

    values = np.zeros(cycles, dtype=np.int64)
    unknown = np.zeros(cycles, dtype=bool)
    for row, line in enumerate(lines):
        fields = line.split()
        if len(fields) != 2 or fields[0] != str(row):
            raise ValueError(f"{path} line {row + 1} is garbled: {line!r}")
        bits = fields[1].lower()
        if len(bits) != OUTPUT_BITS or set(bits) - set("01xz"):
            raise ValueError(f"{path} line {row + 1} is not a {OUTPUT_BITS}-bit value: {line!r}")
        if set(bits) - set("01"):
            unknown[row] = True
            continue
        value = int(bits, 2)
        values[row] = value - (1 << OUTPUT_BITS) if value >> (OUTPUT_BITS - 1) else value
    return values, unknown


def mismatches(expected, got, unknown=None):
    """Cycles whose output differs from the expected one, or holds X or Z."""
    expected = np.asarray(expected)
    got = np.asarray(got)
    if expected.shape != got.shape or expected.ndim != 1:
        raise ValueError(f"records of {expected.shape} and {got.shape} samples cannot be compared")
    bad = expected != got
    if unknown is not None:
        bad |= np.asarray(unknown, dtype=bool)
    return np.flatnonzero(bad)


def split_figures(output, names):
    """Figures printed as 'name = count' and the other lines of a run's output.

    Each named figure must appear exactly once, or ValueError is raised.
    """
    figures = {}
    lines = []
    for line in output.splitlines():
        fields = line.split(" = ")
        if len(fields) == 2 and fields[0].strip() in names:
            name = fields[0].strip()
            if name in figures:
                raise ValueError(f"{name} printed twice")
            if not fields[1].strip().isdigit():
                raise ValueError(f"{name} is not a count: {line!r}")
            figures[name] = int(fields[1])
        else:
            lines.append(line)
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"no {', '.join(missing)} printed")
    return figures, lines


def check_built(target, sources):
    """Fail unless the compiled simulation exists and is newer than its sources."""
    target = Path(target)
    name = os.path.relpath(target)
    if not target.is_file():
        raise RuntimeError(f"{name} is missing; run make {name}")
    for source in sources:
        if Path(source).stat().st_mtime > target.stat().st_mtime:
            raise RuntimeError(f"{name} is older than {os.path.relpath(source)}; run make {name}")


def run_vvp(compiled, folder, arguments=(), marker=None):
    """Run a compiled Icarus simulation in folder and return its output."""
    result = subprocess.run(["vvp", "-n", str(Path(compiled).resolve()), *arguments],
                            cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    Path(folder, "vvp.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"vvp exited with {result.returncode}:\n{log}")
    if marker is not None and marker not in result.stdout:
        raise RuntimeError(f"vvp did not print {marker!r}:\n{log}")
    return result.stdout
