# Production calibration of the NCF coefficients

import argparse
import os
import sys
import tempfile
from pathlib import Path

import numpy as np

from .ncf import COEFFICIENT_BITS, TAPS, calibrate


class RecordError(ValueError):
    """A captured record that can't be calibrated."""


def read_record(path):
    """D1 and D2 counts, one cycle a line, '#' starts a comment."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    text = path.read_text()
    if text and not text.endswith("\n"):
        raise RecordError(f"{path}: the last line is cut short, so the record is truncated")
    c1, c2 = [], []
    for number, line in enumerate(text.splitlines(), start=1):
        content = line.split("#", 1)[0].strip()
        if not content:
            continue
        fields = content.split()
        if len(fields) != 2 or not all(field.isdigit() for field in fields):
            raise RecordError(f"{path}:{number}: expected two counts, found '{content}'")
        first, second = int(fields[0]), int(fields[1])
        if first > 3 or second > 7:
            raise RecordError(f"{path}:{number}: counts {first} and {second} exceed 3 and 7")
        c1.append(first)
        c2.append(second)
    if not c1:
        raise RecordError(f"{path}: the record holds no cycles")
    return np.array(c1), np.array(c2)


def register_words(coefficients):
    """Two's complement words of the coefficient registers."""
    mask = (1 << COEFFICIENT_BITS) - 1
    return [int(value) & mask for value in coefficients]


def write_registers(path, coefficients, source, residual_db):
    """Write address and word lines through a temporary file, so a failure writes nothing."""
    path = Path(path)
    lines = [f"# NCF coefficient registers from {Path(source).name}, "
             f"in-band residual {residual_db:.1f} dB",
             "# address word value"]
    lines += [f"{address} 0x{word:03x} {int(value)}"
              for address, (word, value) in enumerate(zip(register_words(coefficients), coefficients))]
    handle, temporary = tempfile.mkstemp(dir=path.parent if str(path.parent) else ".", prefix=".ncf_")
    with os.fdopen(handle, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    os.replace(temporary, path)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Calibrate the NCF taps from a captured D1 and D2 record")
    parser.add_argument("record", help="text file, one cycle a line: D1 count (0-3) and D2 count (0-7)")
    parser.add_argument("output", help="register file to write: address, 12-bit word, value")
    parser.add_argument("--tone-bin", type=int, action="append",
                        help="FFT bin of a test tone (repeat for several); default the largest in band")
    arguments = parser.parse_args(argv)

    try:
        print(f"reading {arguments.record}", flush=True)
        c1, c2 = read_record(arguments.record)
        print(f"{c1.size} cycles, calibrating {TAPS} taps", flush=True)
        result = calibrate(c1, c2, signal_bins=arguments.tone_bin)
    except ValueError as error:
        print(f"calibration failed: {error}", file=sys.stderr)
        return 1

    write_registers(arguments.output, result.coefficients, arguments.record, result.residual_db)
    print(f"tone in bins {list(result.signal_bins)} of {result.fft_size}, "
          f"residual {result.residual_db:.1f} dB", flush=True)
    print(f"wrote {arguments.output}: {result.coefficients.tolist()}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
