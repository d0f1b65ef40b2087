# Capacitor centring between corners

import argparse
import sys
from pathlib import Path

import numpy as np

from .model_sndr import run_model
from .parameters import LoopParameters
from .suppression import model_run

AMPLITUDE_DBFS = -3.0
CYCLES = 16384
SEEDS = (1000, 1001, 1002)
C_INT_UNITS = 11


def unit_capacitance(params):
    """One 5.21 um cap_cmim unit at this corner, from C_int's eleven (mode 0) or 22 units."""
    return params.c_int / (C_INT_UNITS * (1 + params.mode))


def with_capacitors(params, c_int_units=C_INT_UNITS, c2_factor=1.0, c_ff_units=0, cdac2_factor=1.0):
    """Parameters with C_int at a unit count per half, C2 and CDAC2 scaled and C_FF units added."""
    unit = unit_capacitance(params)
    return params.with_values(c_int=params.c_int * c_int_units / C_INT_UNITS,
                              c2=params.c2 * c2_factor,
                              c_ff=params.c_ff + c_ff_units * unit,
                              c_dac2_unit=params.c_dac2_unit * cdac2_factor,
                              c_dac2_idle=params.c_dac2_idle * cdac2_factor)


def sndr_point(params, seeds=SEEDS):
    """Mean model SNDR over the noise seeds and the largest V1 peak."""
    runs = [run_model(params, AMPLITUDE_DBFS, CYCLES, seed) for seed in seeds]
    return float(np.mean([run.sndr_db for run in runs])), max(float(np.max(np.abs(run.record.v1)))
                                                               for run in runs)


def label(folder):
    return Path(folder).name.replace("_mode_", " mode ").replace(".0", "")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model sweep of the loop capacitors over corners")
    parser.add_argument("folders", nargs="+", help="bench folders that hold parameters.json")
    parser.add_argument("--c-int-units", type=int, nargs="+", default=[C_INT_UNITS])
    parser.add_argument("--c2", type=float, nargs="+", default=[1.0], help="C2 factors")
    parser.add_argument("--c-ff-units", type=int, nargs="+", default=[0], help="C_FF units added")
    parser.add_argument("--cdac2", type=float, nargs="+", default=[1.0], help="CDAC2 factors")
    parser.add_argument("--suppression", action="store_true",
                        help="print the input suppression and residue at code 4 instead of the SNDR")
    parser.add_argument("--seeds", type=int, default=len(SEEDS))
    arguments = parser.parse_args(argv)

    corners = [(label(folder), LoopParameters.load(Path(folder) / "parameters.json"))
               for folder in arguments.folders]
    print("corners: " + ", ".join(name for name, _ in corners), flush=True)
    for units in arguments.c_int_units:
        for c2 in arguments.c2:
            for c_ff in arguments.c_ff_units:
                for cdac2 in arguments.cdac2:
                    point = f"C_int {units} units, C2 x{c2:.3f}, C_FF {c_ff:+d} units, CDAC2 x{cdac2:.3f}"
                    cells = []
                    worst = np.inf
                    for name, params in corners:
                        changed = with_capacitors(params, units, c2, c_ff, cdac2)
                        if arguments.suppression:
                            db, residue, peak = model_run(changed)
                            cells.append(f"{name}: {db:5.1f} dB ({residue.real:+.4f}{residue.imag:+.4f}j)")
                        else:
                            db, peak = sndr_point(changed, SEEDS[:arguments.seeds])
                            swing = model_run(changed)[2]
                            cells.append(f"{name}: {db:5.2f} dB, V1 {peak:.3f} V ({swing:.3f} V at -6 dBFS)")
                        worst = min(worst, db)
                    print(f"{point} | " + " | ".join(cells) + f" | worst {worst:.2f} dB", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
