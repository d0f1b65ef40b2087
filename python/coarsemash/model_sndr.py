# Model SNDR run

import argparse
import sys
import time

import numpy as np

from .measure import BENCH_RECORD, sndr_db, tap_gain_error_pct
from .modulator import Modulator
from .ncf import D1_DELAY, TAPS, calibrate, ncf_apply
from .parameters import LoopParameters

CALIBRATION_CYCLES = 16384
WARMUP = 32
HISTORY = max(D1_DELAY, TAPS - 1) + 1


def tone_bin(cycles):
    """Bin 5 of a 256-sample record, moved to an odd bin in a longer one."""
    scale = cycles // BENCH_RECORD
    return 5 if scale == 1 else 5 * scale + 1


def model_sndr(params, amplitude_dbfs, cycles, calibration_cycles=CALIBRATION_CYCLES,
               report=None):
    """Simulate, calibrate the NCF, apply it and measure the in-band SNDR."""
    say = report or (lambda text: None)
    model = Modulator(params)
    amplitude = params.full_scale * 10 ** (amplitude_dbfs / 20)
    fs = 1.0 / params.period

    # calibrate on a long record at the same corner
    calibration_bin = tone_bin(calibration_cycles)
    say(f"calibration record: {calibration_cycles} cycles, tone in bin {calibration_bin}")
    record = model.simulate(amplitude, calibration_bin * fs / calibration_cycles,
                            calibration_cycles + HISTORY, warmup=WARMUP)
    calibration = calibrate(record.c1, record.c2, signal_bins=calibration_bin,
                            fft_size=calibration_cycles)
    say(f"coefficients {calibration.coefficients.tolist()}, "
        f"residual {calibration.residual_db:.1f} dB")

    # measure on its own record unless both are the same
    signal_bin = tone_bin(cycles)
    if cycles != calibration_cycles:
        say(f"measurement record: {cycles} cycles, tone in bin {signal_bin}")
        record = model.simulate(amplitude, signal_bin * fs / cycles,
                                cycles + HISTORY, warmup=WARMUP)
    out = ncf_apply(record.c1, record.c2, calibration.coefficients)[-cycles:]
    return {
        "sndr_db": sndr_db(out, signal_bin),
        "coefficients": calibration.coefficients,
        "signal_bin": signal_bin,
        "v1_peak": float(np.max(np.abs(record.v1))),
        "v2_peak": float(np.max(np.abs(record.v2))),
    }


def tap_gain_scatter(params, amplitude_dbfs, coefficients, phases=12, cycles=BENCH_RECORD):
    """Tap gain error fitted on short model records over evenly spaced tone phases.

    The coefficients are the taps calibrated for these parameters, so every
    figure is scatter of the fit and none is a real gain error.
    """
    if phases < 2:
        raise ValueError("at least two tone phases are needed for a scatter")
    model = Modulator(params)
    amplitude = params.full_scale * 10 ** (amplitude_dbfs / 20)
    signal_bin = tone_bin(cycles)
    frequency = signal_bin / (cycles * params.period)
    errors = []
    for k in range(phases):
        record = model.simulate(amplitude, frequency, cycles + HISTORY, warmup=WARMUP,
                                phase=2 * np.pi * k / phases)
        errors.append(tap_gain_error_pct(record.c1, record.c2, coefficients, signal_bin, cycles))
    return np.array(errors)


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR of the coarsemash model")
    parser.add_argument("--mode", type=int, choices=(0, 1), default=0)
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--amplitude", type=float, default=-3.0, help="dBFS")
    parser.add_argument("--cycles", type=int, default=16384)
    parser.add_argument("--netlist", help="cell netlist for the device values")
    parser.add_argument("--header", help="corner header (.lib, .temp, .param vdd)")
    parser.add_argument("--trim", type=int, default=4)
    parser.add_argument("--phases", type=int, default=0,
                        help="also fit the tap gain error on 256-sample records at this many tone phases")
    arguments = parser.parse_args(argv)

    def say(text):
        print(text, flush=True)

    started = time.process_time()
    if arguments.netlist:
        say(f"measuring devices of {arguments.netlist}")
        params = LoopParameters.from_netlist(arguments.netlist, arguments.header,
                                             arguments.mode, arguments.vdd,
                                             trim_code=arguments.trim)
    else:
        params = LoopParameters.nominal(arguments.mode, arguments.vdd)
    say(f"mode {arguments.mode}, {arguments.amplitude} dBFS, {arguments.cycles} cycles")
    result = model_sndr(params, arguments.amplitude, arguments.cycles, report=say)
    say(f"V1 peak {result['v1_peak']:.3f} V, V2 peak {result['v2_peak']:.3f} V (differential)")
    say(f"CPU time {time.process_time() - started:.1f} s")
    say(f"sndr_db = {result['sndr_db']:.2f}")
    if arguments.phases:
        errors = tap_gain_scatter(params, arguments.amplitude, result["coefficients"],
                                  arguments.phases)
        say(f"tap gain error over {arguments.phases} phases: {np.round(errors, 2).tolist()} %")
        say(f"tap_gain_mean_pct = {np.mean(errors):.3f}")
        say(f"tap_gain_sigma_pct = {np.std(errors, ddof=1):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
