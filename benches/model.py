#!/usr/bin/env python3
# Model SNDR with its error and noise terms

import os

# one thread a run, as every bench of the sign-off
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import sys  # noqa: E402
import time  # noqa: E402
from pathlib import Path  # noqa: E402

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from coarsemash import blocks, transistor  # noqa: E402
from coarsemash.model_sndr import error_breakdown  # noqa: E402
from coarsemash.parameters import OSR, LoopParameters  # noqa: E402
from coarsemash.transistor import say  # noqa: E402

AMPLITUDE_DBFS = -3.0
CYCLES = 16384
RESISTOR_NOISE_WINDOW = (0.8, 1.25)


def sample_seed():
    """Noise seed of this mismatch sample, fixed for the nominal run."""
    return 1000 + int(os.environ.get("SIGNOFF_SEED", "0") or 0)


def main():
    corner = transistor.bench_corner()
    header, netlist, folder, vdd, mode = (corner.header, corner.netlist, corner.folder,
                                          corner.vdd, corner.mode)
    blocks_folder = folder / "blocks"
    say(f"corner {corner.name}, mode {mode}, {vdd} V")

    # devices, loads, amplifiers and DAC units of this corner and sample
    params = LoopParameters.from_netlist(netlist, header, mode, vdd, workdir=folder / "devices")
    say(f"rppd capacitance over 2 to 50 MHz: {params.c_vs_lines * 1e15:.1f} fF at VS, "
        f"{(params.c_ff_node - params.c_ff) * 1e15:.1f} fF at the middle node, "
        f"{params.r_dac2_line[0] * 1e15:.2f} fF bridging each RDAC2 unit")
    params, ota = blocks.loop_parameters(params, header, netlist, vdd, mode, blocks_folder,
                                         report=say)

    # comparator thresholds of both flashes
    offsets1, offsets2 = blocks.flash_offsets(params, header, netlist, vdd, mode, blocks_folder)
    say(f"flash 1 offsets {np.round(offsets1 * 1e3, 2).tolist()} mV, "
        f"flash 2 offsets {np.round(offsets2 * 1e3, 2).tolist()} mV")

    # Gm2 over V1's swing
    sweep = blocks.gm2_sweep(header, netlist, vdd, mode, blocks_folder)
    excess, slope, linear_range = blocks.gm2_excess(sweep, params.gm2)
    say(f"Gm2 DC slope {slope * 1e6:.2f} uS, within 2 % over +-{linear_range:.3f} V")

    # noise densities, with the kit's resistor checked for thermal noise
    ratio = blocks.resistor_noise_ratio(header, blocks_folder)
    say(f"rppd noise over 4kTR: {ratio:.3f}")
    if not RESISTOR_NOISE_WINDOW[0] < ratio < RESISTOR_NOISE_WINDOW[1]:
        raise RuntimeError(f"rppd noise is {ratio:.3f} of 4kTR, so .noise misses resistor noise")
    band = 1.0 / (2 * OSR * params.period)
    density = blocks.stage1_noise(params, header, netlist, vdd, mode, blocks_folder, band)
    input_noise = np.sqrt(density) * params.r_direct
    say(f"VG noise current {np.sqrt(density) * 1e12:.2f} pA/rtHz, {input_noise * 1e9:.1f} nV/rtHz "
        f"referred to the input through 2R_a (estimate from .noise, bins 2 to 12)")

    params = params.with_values(offsets1=tuple(offsets1), offsets2=tuple(offsets2),
                                gm2_excess=excess, noise_density=density)
    say(f"DAC1 unit errors {np.round(np.array(params.dac1_mismatch) * 100, 3).tolist()} %, "
        f"DAC3 unit errors {np.round(np.array(params.dac3_mismatch) * 100, 3).tolist()} %")

    # keep the parameters beside the run
    params.save(folder / "parameters.json")

    # model record, calibration and breakdown
    started = time.process_time()
    say(f"model: {CYCLES} cycles at {AMPLITUDE_DBFS} dBFS, noise seed {sample_seed()}")
    full, terms = error_breakdown(params, AMPLITUDE_DBFS, CYCLES, sample_seed())
    model_cpu = time.process_time() - started
    say(f"coefficients {full.coefficients.tolist()}")
    say("in-band error at the output (dBFS), each term alone on top of quantization:")
    for name, value in terms.items():
        say(f"  {name:22s} {'below the quantization run' if value is None else f'{value:7.1f}'}")

    print(f"sndr_db = {full.sndr_db:.2f}")
    print(f"gm2_linear_range_v = {linear_range:.3f}")
    print(f"noise_nv_rthz = {input_noise * 1e9:.2f}")
    print(f"v1_peak_v = {np.max(np.abs(full.record.v1)):.4f}")
    print(f"flash1_offset_max_mv = {np.max(np.abs(offsets1)) * 1e3:.2f}")
    print(f"flash2_offset_max_mv = {np.max(np.abs(offsets2)) * 1e3:.2f}")
    print(f"dac1_mismatch_max_pct = {np.max(np.abs(params.dac1_mismatch)) * 100:.3f}")
    print(f"model_cpu_s = {model_cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
