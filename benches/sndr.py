#!/usr/bin/env python3
# Whole-modulator SNDR bench

import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from coarsemash.measure import BENCH_RECORD, sndr_db, tap_gain_error_pct  # noqa: E402
from coarsemash.model_sndr import model_sndr  # noqa: E402
from coarsemash.ncf import ncf_apply  # noqa: E402
from coarsemash.parameters import PERIODS, LoopParameters  # noqa: E402
from coarsemash import blocks, cosim, transistor  # noqa: E402
from coarsemash.probe import fell_back  # noqa: E402
from coarsemash.transistor import say  # noqa: E402

WARMUP_CYCLES = 32
SIGNAL_BIN = 5
AMPLITUDE_DBFS = -6.0
CALIBRATION_CYCLES = 16384
TRIM_CODE = 4

# the slowest start-up of the bias reference is 0.9 us after the supply ramp
POWER_UP_SECONDS = 1.2e-6


def main():
    corner = transistor.bench_corner()
    header, netlist, folder, vdd, mode = (corner.header, corner.netlist, corner.folder,
                                          corner.vdd, corner.mode)
    period = PERIODS[mode]
    started = time.process_time()

    # model at this corner, devices measured from the netlist
    say(f"corner {corner.name}, mode {mode}, {vdd} V")
    params = LoopParameters.from_netlist(netlist, header, mode, vdd, workdir=folder / "devices")
    params, ota = blocks.loop_parameters(params, header, netlist, vdd, mode, folder / "blocks",
                                         report=say)
    say(f"block simulations: VS load {params.c_vs * 1e15:.0f} fF, V2 load {params.c_v2 * 1e15:.0f} fF")
    model = model_sndr(params, AMPLITUDE_DBFS, BENCH_RECORD, calibration_cycles=CALIBRATION_CYCLES)
    taps = model["coefficients"]
    say(f"model: {model['sndr_db']:.1f} dB at {AMPLITUDE_DBFS} dBFS, taps {taps.tolist()}")

    # operating point of the whole circuit
    cycles = WARMUP_CYCLES + BENCH_RECORD
    frequency = SIGNAL_BIN / (BENCH_RECORD * period)
    amplitude = params.full_scale * 10 ** (AMPLITUDE_DBFS / 20)
    logic = cosim.compile_logic(folder)
    (folder / "registers.txt").write_text(cosim.register_table(taps, period))

    def deck_text(stop, power_up):
        return cosim.modulator_deck(header, netlist, vdd, mode, period, amplitude, frequency, stop,
                                    TRIM_CODE, "registers.txt", logic, power_up=power_up)

    probe = folder / "operating_point.cir"
    probe.write_text(cosim.operating_point_deck(deck_text(cosim.logic_stop(cycles, period), False)))
    power_up = fell_back(transistor.run_ngspice(probe, folder)["log"].read_text())

    # When Newton, gmin and source stepping all fail, ngspice runs a 10 us transient
    # for the operating point, and d_cosim's clock is then 10 us ahead of the run, so
    # the logic ignores every input. Such a run starts from zero node voltages
    # instead and gets its power-up time ahead of the warm-up.
    skipped = int(np.ceil(POWER_UP_SECONDS / period)) if power_up else 0
    if power_up:
        say(f"the operating point needs ngspice's transient fallback; the run starts from zero "
            f"with {skipped} cycles of power-up")

    # transistor run, 32 + 256 cycles, with the logic acting in it
    stop = cosim.logic_stop(skipped + cycles, period)
    deck = folder / "modulator.cir"
    deck.write_text(deck_text(stop, power_up))
    say(f"transistor run: {cycles} cycles at {1e-6 / period:.0f} MS/s, tone {frequency / 1e6:.3f} MHz, "
        f"{stop / period:.1f} cycles simulated for the power-up and the logic's latency")
    # A run that stops is not repeated at a tighter tolerance: a repeat costs
    # about twice the run and would take the sign-off past CI's time.
    run = transistor.run_ngspice(deck, folder)
    say(f"ngspice CPU {run['cpu_s']:.1f} s")
    say(transistor.solver_summary(run["log"], stop / period))

    # decisions read after each rising edge
    time_axis, columns = transistor.read_record(folder / "modulator.txt")
    clock = columns[:, 0]
    bits1 = columns[:, 1:1 + transistor.D1_BITS]
    bits2 = columns[:, 1 + transistor.D1_BITS:1 + transistor.D1_BITS + transistor.D2_BITS]
    supply = columns[:, 1 + transistor.D1_BITS + transistor.D2_BITS]
    reads = (skipped + np.arange(cycles) + 0.85) * period
    c1 = transistor.codes_at(time_axis, bits1, reads, vdd)
    c2 = transistor.codes_at(time_axis, bits2, reads, vdd)
    say(f"D1 counts {np.bincount(c1, minlength=4).tolist()}, D2 counts {np.bincount(c2, minlength=8).tolist()}")
    np.savetxt(folder / "codes.txt", np.column_stack([c1, c2]), fmt="%d",
               header=f"D1 and D2 counts, {cycles} cycles, tone in bin {SIGNAL_BIN} of the last "
                      f"{BENCH_RECORD}, mode {mode}, {vdd} V")

    # the logic's output, and the Python NCF on the same codes
    logic_out = cosim.logic_output(folder / "logic.vcd", period, skipped + cycles,
                                   end=time_axis[-1])[-BENCH_RECORD:]
    model_out = ncf_apply(c1, c2, taps)[-BENCH_RECORD:]
    mismatches = int(np.count_nonzero(logic_out != model_out))
    say(f"logic output read at (n + {cosim.LATENCY_CYCLES + 1}) T for sample n, "
        f"{mismatches} of {BENCH_RECORD} samples differ from the Python NCF")
    sndr = sndr_db(logic_out, SIGNAL_BIN)
    gain_error = tap_gain_error_pct(c1, c2, taps, SIGNAL_BIN)
    np.savetxt(folder / "ncf_output.txt", logic_out, fmt="%d",
               header=f"logic output, {BENCH_RECORD} samples, tone in bin {SIGNAL_BIN}, mode {mode}")

    # supply power over the measured record
    window = (time_axis >= (skipped + WARMUP_CYCLES) * period) & (time_axis <= (skipped + cycles) * period)
    power = -np.trapezoid(supply[window], time_axis[window]) / (time_axis[window][-1] - time_axis[window][0]) * vdd

    # time from each DAC edge to the next sampling edge
    falling = transistor.edges(time_axis, clock, vdd / 2, rising=False)
    falling = falling[falling > skipped * period]
    dac_edges = np.concatenate([transistor.edges(time_axis, bit, vdd / 2, rising=r)
                                for bit in np.hstack([bits1, bits2]).T for r in (True, False)])
    dac_edges = dac_edges[dac_edges > skipped * period]
    following = np.searchsorted(falling, dac_edges)
    valid = following < len(falling)
    margin = float(np.min(falling[following[valid]] - dac_edges[valid]))

    # rising CLK to every D bit change, the logic's input delays
    clk_to_d_min, clk_to_d_max = cosim.clock_to_output(time_axis, clock, np.hstack([bits1, bits2]), vdd,
                                                       after=skipped * period)

    say(f"bench CPU {time.process_time() - started:.1f} s")
    print(f"sndr_db = {sndr:.2f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"dac_edge_to_sample_ns = {margin * 1e9:.3f}")
    print(f"ncf_mismatches = {mismatches}")
    print(f"clk_to_d_min_ns = {clk_to_d_min * 1e9:.3f}")
    print(f"clk_to_d_max_ns = {clk_to_d_max * 1e9:.3f}")
    print(f"model_sndr_6dbfs_db = {model['sndr_db']:.2f}")
    print(f"tap_gain_error_pct = {gain_error:.2f}")
    print(f"ota_dc_gain_db = {20 * np.log10(ota.dc_gain):.2f}")
    print(f"ota_unity_mhz = {ota.unity_hz / 1e6:.1f}")
    print(f"ngspice_cpu_s = {run['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
