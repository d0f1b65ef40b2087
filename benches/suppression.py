#!/usr/bin/env python3
# Input suppression and R_FF trim search

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from coarsemash import blocks, transistor  # noqa: E402
from coarsemash.transistor import say  # noqa: E402
from coarsemash.suppression import FREQUENCY, transistor_run  # noqa: E402
from coarsemash.parameters import TRIM_NOMINAL, LoopParameters  # noqa: E402
from coarsemash.trim import (best_code, code_sensitivity, gain_sensitivity,  # noqa: E402
                             neighbour_code, predicted_code, trim_step)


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
    results[code] = transistor_run(code, header, netlist, vdd, folder, params)
    guess = predicted_code(code, results[code][1], sensitivity)
    if guess == code:
        guess = neighbour_code(code, results[code][1], sensitivity)
    say(f"predicted code {guess}")
    results[guess] = transistor_run(guess, header, netlist, vdd, folder, params)
    again = predicted_code(guess, results[guess][1], sensitivity)
    if abs(again - guess) > 1 and again not in results:
        say(f"second prediction {again}")
        results[again] = transistor_run(again, header, netlist, vdd, folder, params)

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
