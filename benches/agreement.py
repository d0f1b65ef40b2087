#!/usr/bin/env python3
# Model against the stage-1 core on input suppression

import os

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import sys  # noqa: E402
from pathlib import Path  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from coarsemash import blocks, transistor  # noqa: E402
from coarsemash.parameters import TRIM_NOMINAL, LoopParameters  # noqa: E402
from coarsemash.suppression import model_run, transistor_run  # noqa: E402
from coarsemash.transistor import say  # noqa: E402


def main():
    corner = transistor.bench_corner()
    header, netlist, folder, vdd, mode = (corner.header, corner.netlist, corner.folder,
                                          corner.vdd, corner.mode)
    say(f"corner {corner.name}, mode {mode}, core {'drawn' if transistor.drawn(netlist, 's1_core') else 'schematic'}")

    # model with this corner's devices, loads, OTA and DAC units at code 4
    params = LoopParameters.from_netlist(netlist, header, mode, vdd, trim_code=TRIM_NOMINAL,
                                         workdir=folder / "devices")
    say(f"rppd capacitance over 2 to 50 MHz: {params.c_vs_lines * 1e15:.1f} fF at VS, "
        f"{(params.c_ff_node - params.c_ff) * 1e15:.1f} fF at the middle node, "
        f"{params.r_dac2_line[0] * 1e15:.2f} fF bridging each RDAC2 unit")
    params, _ = blocks.loop_parameters(params, header, netlist, vdd, mode, folder / "blocks",
                                       report=say)
    params.save(folder / "parameters.json")
    model_db, model_residue, model_peak = model_run(params)
    say(f"model: suppression {model_db:.2f} dB, residue {abs(model_residue):.4f} at "
        f"{model_residue.real:+.4f}{model_residue.imag:+.4f}j, V1 peak {model_peak:.3f} V")

    # transistors at code 4
    core_db, core_residue, _ = transistor_run(TRIM_NOMINAL, header, netlist, vdd, folder, params)
    say(f"transistors: residue {abs(core_residue):.4f} at "
        f"{core_residue.real:+.4f}{core_residue.imag:+.4f}j")

    print(f"model_db = {model_db:.2f}")
    print(f"transistor_db = {core_db:.2f}")
    print(f"suppression_error_db = {abs(core_db - model_db):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
