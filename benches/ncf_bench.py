#!/usr/bin/env python3
# Noise-cancellation logic against the Python NCF

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from coarsemash.logic import (Stimulus, check_built, expected_outputs, mismatches,  # noqa: E402
                              read_outputs, run_vvp, write_stimulus)
from coarsemash.ncf import COEFFICIENT_MAX, COEFFICIENT_MIN, TAPS  # noqa: E402

COMPILED = ROOT / "build/logic/ncf.vvp"
SOURCES = [ROOT / "rtl/ncf.sv", ROOT / "tb/ncf_tb.sv"]
SEED = 1
SHOWN_FAILURES = 20

# cycles of each part of the run
RESET_CYCLES = 3
FIRST_SET_CYCLES = 2500
SECOND_SET_CYCLES = 2500
CLEARED_CYCLES = 100
FULL_SCALE_CYCLES = 40
LAST_SET_CYCLES = 1000


def say(text):
    print(text, flush=True)


class Schedule:
    """Rows of the stimulus, appended a cycle at a time."""

    def __init__(self, rng):
        self.rng = rng
        self.rows = []

    def run(self, cycles, reset=False, codes=None):
        for _ in range(cycles):
            c1, c2 = codes if codes else (self.rng.integers(0, 4), self.rng.integers(0, 8))
            self.rows.append([reset, False, 0, 0, c1, c2])

    def write(self, coefficients):
        # write the taps in a random order, with random codes running
        for address in self.rng.permutation(TAPS):
            self.run(1)
            self.rows[-1][1:4] = [True, address, coefficients[address]]

    def stimulus(self):
        columns = list(zip(*self.rows))
        return Stimulus(*[np.array(column) for column in columns])


def random_coefficients(rng):
    # every set holds both extremes, the rest are drawn over the full range
    coefficients = rng.integers(COEFFICIENT_MIN, COEFFICIENT_MAX + 1, TAPS)
    ends = rng.choice(TAPS, 2, replace=False)
    coefficients[ends] = [COEFFICIENT_MIN, COEFFICIENT_MAX]
    return coefficients


def build_stimulus():
    rng = np.random.default_rng(SEED)
    schedule = Schedule(rng)

    # power-up reset, first set written and run
    schedule.run(RESET_CYCLES, reset=True)
    first = random_coefficients(rng)
    schedule.write(first)
    schedule.run(FIRST_SET_CYCLES)

    # second set rewritten while the codes run on
    second = random_coefficients(rng)
    schedule.write(second)
    schedule.run(SECOND_SET_CYCLES)

    # reset mid-stream, with a write that reset must block
    schedule.run(RESET_CYCLES, reset=True)
    schedule.rows[-2][1:4] = [True, 0, COEFFICIENT_MAX]
    schedule.run(CLEARED_CYCLES)

    # last set at the negative end, so constant codes drive the sum to full scale
    last = np.full(TAPS, COEFFICIENT_MIN)
    schedule.write(last)
    schedule.run(FULL_SCALE_CYCLES, codes=(3, 0))
    schedule.run(FULL_SCALE_CYCLES, codes=(0, 7))
    schedule.run(LAST_SET_CYCLES)
    say(f"coefficient sets: {first.tolist()}, {second.tolist()}, {last.tolist()}")
    return schedule.stimulus()


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    check_built(COMPILED, SOURCES)

    # stimulus and reference
    stimulus = build_stimulus()
    write_stimulus(folder / "ncf_stimulus.txt", stimulus)
    expected = expected_outputs(stimulus)
    say(f"{stimulus.cycles} cycles, {int(stimulus.reset.sum())} in reset, "
        f"{int(stimulus.write.sum())} coefficient writes, seed {SEED}")
    say(f"expected output from {expected.min()} to {expected.max()}")

    # Icarus run
    say(f"running {COMPILED.relative_to(ROOT)}")
    run_vvp(COMPILED, folder, ["+stimulus=ncf_stimulus.txt", "+output=ncf_output.txt"],
            marker=f"ncf_tb: {stimulus.cycles} cycles dumped")
    got, unknown = read_outputs(folder / "ncf_output.txt", stimulus.cycles)

    # compare every output bit for bit
    failed = mismatches(expected, got, unknown)
    say(f"compared {stimulus.cycles} outputs, none skipped")
    for cycle in failed[:SHOWN_FAILURES]:
        shown = "X or Z" if unknown[cycle] else str(got[cycle])
        say(f"mismatch in cycle {cycle}: expected {expected[cycle]}, got {shown}")
    if failed.size > SHOWN_FAILURES:
        say(f"{failed.size - SHOWN_FAILURES} more mismatches not shown")
    print(f"failures = {failed.size}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"ncf_bench: {error}", file=sys.stderr)
        sys.exit(1)
