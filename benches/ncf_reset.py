#!/usr/bin/env python3
# Reset test of the noise-cancellation logic in Icarus

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from coarsemash.logic import check_built, run_vvp  # noqa: E402

COMPILED = ROOT / "build/logic/ncf_reset.vvp"
SOURCES = [ROOT / "rtl/ncf.sv", ROOT / "tb/ncf_reset_tb.sv"]
FIGURES = ("unknown_outputs", "reset_mismatches")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    check_built(COMPILED, SOURCES)
    print(f"running {COMPILED.relative_to(ROOT)}", flush=True)
    output = run_vvp(COMPILED, folder, marker="ncf_reset_tb: done")

    # pass progress through and hold the figures back until all are found
    figures = {}
    for line in output.splitlines():
        match = re.fullmatch(r"(\w+) = (\d+)", line.strip())
        if match and match.group(1) in FIGURES:
            if match.group(1) in figures:
                raise RuntimeError(f"{match.group(1)} printed twice")
            figures[match.group(1)] = int(match.group(2))
        else:
            print(line, flush=True)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise RuntimeError(f"the testbench printed no {', '.join(missing)}")
    for name in FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError) as error:
        print(f"ncf_reset: {error}", file=sys.stderr)
        sys.exit(1)
