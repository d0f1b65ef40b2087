# Input suppression at V1, on transistors and in the model

import numpy as np

from . import transistor
from .measure import tone_fit
from .modulator import Modulator
from .transistor import say
from .trim import phasor

FREQUENCY = 2.0e6
AMPLITUDE_DBFS = -6.0
# The loop settles within a few cycles of its operating point, so 20 cycles of
# warm-up suffice, and 200 samples hold four periods of the 2 MHz tone.
WARMUP_CYCLES = 20
RECORD_CYCLES = 200


def residue(v1, e1, u, period):
    """V1 tone over the input tone as a complex ratio, e1's lags fitted out of V1."""
    ratio = FREQUENCY * period
    _, fitted = tone_fit(v1, e1, ratio)
    _, fitted_input = tone_fit(u, np.zeros_like(u), ratio)
    return phasor(fitted) / phasor(fitted_input)


def transistor_run(code, header, netlist, vdd, folder, params):
    """Stage 1 on transistors at one trim code: suppression in dB, residue and V1 peak."""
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
    result = residue(v1, e1, u, period)
    suppression = -20 * np.log10(abs(result))
    swing = float(np.max(np.abs(v1)))
    say(f"code {code}: suppression {suppression:.1f} dB, V1 peak {swing:.3f} V, "
        f"ngspice CPU {run['cpu_s']:.1f} s")
    return suppression, result, swing


def model_run(params):
    """The same record and measurement on the model: suppression in dB, residue and V1 peak."""
    amplitude = params.full_scale * 10 ** (AMPLITUDE_DBFS / 20)
    record = Modulator(params).simulate(amplitude, FREQUENCY, RECORD_CYCLES, warmup=WARMUP_CYCLES)
    result = residue(record.v1, record.e1, record.u, params.period)
    return -20 * np.log10(abs(result)), result, float(np.max(np.abs(record.v1)))
