#!/usr/bin/env python3
# Reset test of the noise-cancellation logic in Icarus

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from coarsemash.logic import check_built, run_vvp, split_figures  # noqa: E402

COMPILED = ROOT / "build/logic/ncf_reset.vvp"
SOURCES = [ROOT / "rtl/ncf.sv", ROOT / "tb/ncf_reset_tb.sv"]
FIGURES = ("unknown_outputs", "reset_mismatches")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    check_built(COMPILED, SOURCES)
    print(f"running {COMPILED.relative_to(ROOT)}", flush=True)
    output = run_vvp(COMPILED, folder, marker="ncf_reset_tb: done")

    # pass progress through and print the figures once all are found
    figures, lines = split_figures(output, FIGURES)
    for line in lines:
        print(line, flush=True)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"ncf_reset: {error}", file=sys.stderr)
        sys.exit(1)
