#!/usr/bin/env python3
# Input suppression and R_FF trim search

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from coarsemash import blocks, transistor  # noqa: E402
from coarsemash.transistor import say  # noqa: E402
from coarsemash.measure import tone_fit  # noqa: E402
from coarsemash.parameters import TRIM_NOMINAL, LoopParameters  # noqa: E402
from coarsemash.trim import (best_code, code_sensitivity, gain_sensitivity,  # noqa: E402
                             neighbour_code, phasor, predicted_code, trim_step)

FREQUENCY = 2.0e6
AMPLITUDE_DBFS = -6.0
WARMUP_CYCLES = 50
RECORD_CYCLES = 250


def run_code(code, header, netlist, vdd, folder, params):
    period = params.period
    amplitude = params.full_scale * 10 ** (AMPLITUDE_DBFS / 20)
    cycles = WARMUP_CYCLES + RECORD_CYCLES
    name = f"stage1_code{code}"
    deck = folder / f"{name}.cir"
    deck.write_text(transistor.stage1_deck(header, netlist, vdd, period, amplitude, FREQUENCY,
                                           cycles, code, output=f"{name}.txt"))
    run = transistor.run_ngspice(deck, folder)
    time_axis, columns = transistor.read_record(folder / f"{name}.txt")
    samples = (np.arange(WARMUP_CYCLES, cycles)) * period
    reads = samples + 0.85 * period

    def at(column):
        return np.interp(samples, time_axis, columns[:, column])

    v1 = at(4) - at(5)
    vs = at(6) - at(7)
    u = at(8) - at(9)
    c1 = transistor.codes_at(time_axis, columns[:, 1:4], reads, vdd)
    e1 = vs - params.flash1_step * (2 * c1 - 3) / 3
    ratio = FREQUENCY * period
    _, fitted = tone_fit(v1, e1, ratio)
    _, fitted_input = tone_fit(u, np.zeros_like(u), ratio)
    residue = phasor(fitted) / phasor(fitted_input)
    suppression = -20 * np.log10(abs(residue))
    swing = float(np.max(np.abs(v1)))
    say(f"code {code}: suppression {suppression:.1f} dB, V1 peak {swing:.3f} V, "
        f"ngspice CPU {run['cpu_s']:.1f} s")
    return suppression, residue, swing


def main():
    corner = transistor.bench_corner()
    header, netlist, folder, vdd, mode = (corner.header, corner.netlist, corner.folder,
                                          corner.vdd, corner.mode)
    say(f"corner {corner.name}, mode {mode}")

    # model at this corner with the measured VS and V2 loads
    params = LoopParameters.from_netlist(netlist, header, mode, vdd, trim_code=TRIM_NOMINAL,
                                         workdir=folder / "devices")
    params = blocks.measured_parameters(params, header, netlist, vdd, mode, folder / "blocks")
    sensitivity = code_sensitivity(params, FREQUENCY)
    gain = gain_sensitivity(params, FREQUENCY)
    say(f"model trim step {100 * trim_step(sensitivity, gain):.2f} % of the DAC1 gain per code")

    # code 4, then the predicted code (its neighbour if that is 4 again),
    # then once more if the prediction missed by more than one
    results = {}
    code = TRIM_NOMINAL
    results[code] = run_code(code, header, netlist, vdd, folder, params)
    guess = predicted_code(code, results[code][1], sensitivity)
    if guess == code:
        guess = neighbour_code(code, results[code][1], sensitivity)
    say(f"predicted code {guess}")
    results[guess] = run_code(guess, header, netlist, vdd, folder, params)
    again = predicted_code(guess, results[guess][1], sensitivity)
    if abs(again - guess) > 1 and again not in results:
        say(f"second prediction {again}")
        results[again] = run_code(again, header, netlist, vdd, folder, params)

    measured_step = trim_step((results[guess][1] - results[code][1]) / (guess - code), gain)
    best = best_code({code: result[0] for code, result in results.items()})
    print(f"untrimmed_db = {results[TRIM_NOMINAL][0]:.2f}")
    print(f"trimmed_db = {results[best][0]:.2f}")
    print(f"trim_code = {best}")
    print(f"trim_step_pct = {100 * measured_step:.2f}")
    print(f"v1_peak_v = {results[best][2]:.4f}")
    print(f"runs = {len(results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
