# Model SNDR run

import argparse
import sys
import time
from dataclasses import dataclass

import numpy as np

from .measure import BENCH_RECORD, noise_bins, sndr_db, tap_gain_error_pct
from .modulator import Modulator
from .ncf import D1_DELAY, OUTPUT_SHIFT, STAGE1_GAIN, TAPS, calibrate, ncf_apply
from .parameters import LoopParameters

CALIBRATION_CYCLES = 16384
WARMUP = 32
BREAKDOWN_TAPS = 16
HISTORY = max(D1_DELAY, BREAKDOWN_TAPS - 1) + 1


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


@dataclass
class ModelRun:
    """One calibrated model record and its NCF output."""

    sndr_db: float
    noise_dbfs: float
    record: object
    coefficients: np.ndarray
    out: np.ndarray
    signal_bin: int


def run_model(params, amplitude_dbfs, cycles, noise_seed=None):
    """Simulate one record, calibrate the NCF on it and measure it."""
    model = Modulator(params)
    amplitude = params.full_scale * 10 ** (amplitude_dbfs / 20)
    signal_bin = tone_bin(cycles)
    record = model.simulate(amplitude, signal_bin / (cycles * params.period), cycles + HISTORY,
                            warmup=WARMUP, noise_seed=noise_seed)
    calibration = calibrate(record.c1, record.c2, signal_bins=signal_bin, fft_size=cycles)
    out = ncf_apply(record.c1, record.c2, calibration.coefficients)[-cycles:]
    sndr = sndr_db(out, signal_bin)
    return ModelRun(sndr_db=sndr, noise_dbfs=amplitude_dbfs - sndr, record=record,
                    coefficients=calibration.coefficients, out=out, signal_bin=signal_bin)


def ideal_output(c1, c2, signal_bin, cycles, taps=BREAKDOWN_TAPS):
    """NCF output with unquantized taps that minimise the noise bins of the same record."""
    d1 = STAGE1_GAIN * (2 * np.asarray(c1, dtype=float) - 3)
    d2 = 2 * np.asarray(c2, dtype=float) - 7
    stop = d1.size
    start = stop - cycles
    if start < max(D1_DELAY, taps - 1):
        raise ValueError("record too short for the ideal taps")
    stage1 = d1[start - D1_DELAY: stop - D1_DELAY]
    stage2 = np.column_stack([d2[start - k: stop - k] for k in range(taps)])

    # least squares over the windowed noise bins
    window = np.hanning(cycles + 1)[:-1]
    bins = noise_bins(cycles, signal_bin)
    first = np.fft.rfft(window * stage1)[bins]
    second = np.fft.rfft(window[:, None] * stage2, axis=0)[bins]
    matrix = np.vstack([second.real, second.imag])
    target = -np.concatenate([first.real, first.imag])
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    return (stage1 + stage2 @ solution) / (1 << OUTPUT_SHIFT)


def power_difference_dbfs(total_dbfs, floor_dbfs):
    """What a term adds to the floor, in dBFS, or None when it adds nothing measurable."""
    excess = 10 ** (total_dbfs / 10) - 10 ** (floor_dbfs / 10)
    return 10 * np.log10(excess) if excess > 0 else None


def error_breakdown(params, amplitude_dbfs, cycles, noise_seed):
    """SNDR with every error term, and the in-band noise that each term adds on its own.

    Quantization is the run without noise, DAC unit errors or Gm2 distortion
    (offsets, amplifiers and RC values stay). Each other term is run alone on
    top of it. Calibration leakage compares the full run's output with the
    output of 16 unquantized taps fitted to the same record.
    """
    quiet = params.with_values(noise_density=0.0, dac1_mismatch=(0.0,) * 3,
                               dac3_mismatch=(0.0,) * 7, gm2_excess=())
    full = run_model(params, amplitude_dbfs, cycles, noise_seed)
    floor = run_model(quiet, amplitude_dbfs, cycles)
    alone = {
        "thermal noise": run_model(quiet.with_values(noise_density=params.noise_density),
                                   amplitude_dbfs, cycles, noise_seed),
        "DAC unit errors": run_model(quiet.with_values(dac1_mismatch=params.dac1_mismatch,
                                                    dac3_mismatch=params.dac3_mismatch),
                                  amplitude_dbfs, cycles),
        "Gm2 distortion": run_model(quiet.with_values(gm2_excess=params.gm2_excess),
                                    amplitude_dbfs, cycles),
    }
    terms = {"quantization": floor.noise_dbfs}
    terms.update({name: power_difference_dbfs(run.noise_dbfs, floor.noise_dbfs)
                  for name, run in alone.items()})

    ideal = ideal_output(full.record.c1, full.record.c2, full.signal_bin, cycles)
    ideal_noise = amplitude_dbfs - sndr_db(ideal, full.signal_bin)
    terms["calibration leakage"] = power_difference_dbfs(full.noise_dbfs, ideal_noise)
    return full, terms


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
