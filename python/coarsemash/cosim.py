# Noise-cancellation logic in the transistor run

import string
import subprocess
from pathlib import Path

import numpy as np

from .ncf import COEFFICIENT_MAX, COEFFICIENT_MIN, OUTPUT_BITS, TAPS
from .transistor import CLOCK_DRIVER, ROOT, TRANSIENT_OPTIONS, edges, level_includes

DECK = ROOT / "benches" / "modulator.sp"
RTL = ROOT / "rtl" / "ncf.sv"
ADDRESS_BITS = 3
DATA_BITS = 12
OUTPUT_NAMES = [f"logic_out{bit}" for bit in reversed(range(OUTPUT_BITS))]

# The logic takes the decision of sample n (sampled at nT) on the falling edge
# at (n + 1) T, retimes it on the next rising edge, and then passes the first
# delay-line register, the product register and the output register. Output
# n is therefore loaded on the rising edge at (n + 4.5) T.
LATENCY_CYCLES = 4

# reset, then one coefficient written a cycle
RESET_CYCLES = 2

# Register inputs change a quarter period after a rising edge, well away from
# every clock edge of the logic.
REGISTER_PHASE = 0.75

# Icarus counts time in its own unit, which is one second without a timescale
# directive, so the logic would never advance inside the run.
TIMESCALE = "+timescale+1ps/1ps"


def compile_logic(folder, source=RTL):
    """Compile the ncf module for Icarus into a run folder."""
    folder = Path(folder)
    commands = folder / "ncf.cmd"
    commands.write_text(TIMESCALE + "\n")
    compiled = folder / "ncf.vvp"
    log = folder / "iverilog.log"
    run = subprocess.run(["iverilog", "-g2012", "-c", str(commands), "-o", str(compiled), str(source)],
                         capture_output=True, text=True)
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not compiled.exists():
        raise RuntimeError(f"iverilog failed on {source} (see {log})")
    return compiled


def _bits(value, width):
    value = int(value) & ((1 << width) - 1)
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def register_table(coefficients, period):
    """d_source table: reset, then the taps written one a cycle."""
    taps = np.asarray(coefficients)
    if taps.shape != (TAPS,) or not np.issubdtype(taps.dtype, np.integer):
        raise ValueError(f"coefficients must be {TAPS} integers")
    if taps.min() < COEFFICIENT_MIN or taps.max() > COEFFICIENT_MAX:
        raise ValueError(f"coefficients must fit in {DATA_BITS} signed bits")

    # rst_n, write, address and data at each change
    rows = [(0.0, 0, 0, 0, 0), (RESET_CYCLES + REGISTER_PHASE, 1, 0, 0, 0)]
    rows += [(RESET_CYCLES + 1 + k + REGISTER_PHASE, 1, 1, k, int(taps[k])) for k in range(TAPS)]
    rows.append((RESET_CYCLES + 1 + TAPS + REGISTER_PHASE, 1, 0, 0, 0))

    lines = ["* time rst_n write address[2:0] data[11:0]"]
    for cycles, reset, write, address, data in rows:
        states = [reset, write] + _bits(address, ADDRESS_BITS) + _bits(data, DATA_BITS)
        lines.append(f"{cycles * period:.6e} " + " ".join(f"{state}s" for state in states))
    return "\n".join(lines) + "\n"


def fill_deck(template, values):
    """Deck text with every placeholder filled; a missing or unused value raises."""
    deck = string.Template(template)
    if not deck.is_valid():
        raise ValueError("deck holds a malformed placeholder")
    wanted = set(deck.get_identifiers())
    missing = wanted - set(values)
    unused = set(values) - wanted
    if missing or unused:
        raise ValueError(f"deck placeholders missing {sorted(missing)}, unused {sorted(unused)}")
    return deck.substitute({key: str(value) for key, value in values.items()})


def modulator_deck(header, netlist, vdd, mode, period, amplitude, frequency, stop, trim_code,
                   registers, logic, record="modulator.txt", logic_record="logic.vcd",
                   power_up=False, options=TRANSIENT_OPTIONS):
    """The whole-modulator deck filled in for one corner and mode.

    With power_up the transient starts from zero node voltages instead of an
    operating point.
    """
    values = dict(header=Path(header).resolve(), netlist=Path(netlist).resolve(),
                  levels=level_includes(netlist=netlist), options=options,
                  clock_driver=CLOCK_DRIVER,
                  vdd=vdd, mode=int(mode), period=period, amplitude=amplitude,
                  frequency=frequency, stop=stop, trim_code=int(trim_code),
                  registers=registers, logic=Path(logic).resolve(),
                  record=record, logic_record=logic_record, start="uic" if power_up else "")
    return fill_deck(DECK.read_text(), values)


def operating_point_deck(deck_text):
    """The same circuit with an operating point as its only analysis."""
    marker = "\n.tran "
    if deck_text.count(marker) != 1:
        raise ValueError("the deck holds no single .tran line")
    return deck_text[:deck_text.index(marker)] + "\n.control\nop\n.endc\n.end\n"


TIME_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def read_vcd(path):
    """One-bit signals of a VCD file as {name: (times in s, states)}."""
    tokens = Path(path).read_text().split()
    names, changes = {}, {}
    unit = None
    now = None
    index = 0

    # walk the header sections, then the value changes
    while index < len(tokens):
        token = tokens[index]
        if token == "$dumpvars" and now is None:
            now = 0.0
        if token.startswith("$") and token not in ("$dumpvars", "$end", "$dumpall", "$dumpon", "$dumpoff"):
            close = tokens.index("$end", index)
            body = tokens[index + 1:close]
            if token == "$timescale":
                text = "".join(body)
                number = text.rstrip("munpfs")
                suffix = text[len(number):]
                if not number.isdigit() or suffix not in TIME_UNITS:
                    raise ValueError(f"{path}: unreadable timescale '{text}'")
                unit = int(number) * TIME_UNITS[suffix]
            elif token == "$var":
                if len(body) != 4 or body[1] != "1":
                    raise ValueError(f"{path}: only one-bit variables are read, not {' '.join(body)}")
                names[body[2]] = body[3]
                changes[body[2]] = ([], [])
            index = close + 1
            continue
        if token.startswith("#"):
            if unit is None:
                raise ValueError(f"{path}: value changes before a timescale")
            now = int(token[1:]) * unit
        elif token[0] in "01xzXZ" and token[1:] in changes:
            if now is None:
                raise ValueError(f"{path}: value change before the first time")
            changes[token[1:]][0].append(now)
            changes[token[1:]][1].append(token[0].lower())
        elif token not in ("$dumpvars", "$end", "$dumpall", "$dumpon", "$dumpoff"):
            raise ValueError(f"{path}: unreadable token '{token}'")
        index += 1

    if not names:
        raise ValueError(f"{path} defines no signals")
    return {names[key]: (np.array(times), states) for key, (times, states) in changes.items()}


def bus_at(signals, names, read_times, guard):
    """Signed bus values at the read times, most significant bit first.

    A bit that is unknown, has no value yet, or changes within guard seconds of
    a read time makes the bus unreadable there, and raises.
    """
    read_times = np.asarray(read_times, dtype=float)
    total = np.zeros(read_times.size, dtype=np.int64)
    for name in names:
        if name not in signals:
            raise ValueError(f"signal {name} is not in the record")
        times, states = signals[name]
        if times.size == 0:
            raise ValueError(f"{name} has no value")
        index = np.searchsorted(times, read_times, side="right") - 1
        if np.any(index < 0):
            raise ValueError(f"{name} has no value at {read_times[index < 0][0]:.4g} s")
        nearest = np.abs(times[:, None] - read_times[None, :]).min(axis=0)
        if np.any(nearest < guard):
            raise ValueError(f"{name} changes within {guard:.3g} s of a read time")
        bits = np.array([states[i] for i in index])
        if np.any((bits != "0") & (bits != "1")):
            raise ValueError(f"{name} is unknown at a read time")
        total = 2 * total + (bits == "1")
    width = len(names)
    return np.where(total >= 1 << (width - 1), total - (1 << width), total)


def logic_stop(samples, period):
    """Run length that lets the last sample's output be read."""
    return (samples + LATENCY_CYCLES + 1.5) * period


def logic_output(path, period, samples, end):
    """The logic's output for samples 0 .. samples - 1, read half a period after its update.

    end is the time the run reached. The record holds no end time, so a read
    after it would return a stale value.
    """
    read_times = (np.arange(samples) + LATENCY_CYCLES + 1) * period
    guard = period / 4
    if read_times[-1] + guard > end:
        raise ValueError(f"the run ended at {end:.4g} s, before the last read at {read_times[-1]:.4g} s")
    return bus_at(read_vcd(path), OUTPUT_NAMES, read_times, guard)


def clock_to_output(time_axis, clock, bits, vdd, after=0.0):
    """Shortest and longest time from a rising clock crossing to a bit crossing, at VDD/2.

    Only clock edges after the time after count.
    """
    rising = edges(time_axis, clock, vdd / 2, rising=True)
    rising = rising[rising > after]
    if rising.size == 0:
        raise ValueError("the clock never rises")
    transitions = np.concatenate([edges(time_axis, bit, vdd / 2, rising=direction)
                                  for bit in np.asarray(bits).T for direction in (True, False)])
    transitions = transitions[transitions > rising[0]]
    if transitions.size == 0:
        raise ValueError("no output bit changes after the first rising clock edge")
    delays = transitions - rising[np.searchsorted(rising, transitions) - 1]
    return float(delays.min()), float(delays.max())
