# Loop-break probes inside cell netlists

import re
from pathlib import Path

import numpy as np

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def _blocks(text):
    """Lines of the netlist with continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        if raw.lstrip().startswith("+") and lines:
            lines[-1] += " " + raw.lstrip()[1:]
        else:
            lines.append(raw)
    return lines


def cell_lines(text, cell):
    """The .subckt block of one cell, continuation lines joined."""
    lines = _blocks(text)
    start = None
    for index, line in enumerate(lines):
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt" and tokens[1].lower() == cell.lower():
            start = index
        elif start is not None and tokens and tokens[0].lower() == ".ends":
            return lines[start:index + 1]
    raise KeyError(f"no subcircuit {cell} in the netlist")


def split_net(text, cell, net, devices=None, gates_only=False, suffix="probe"):
    """Copy of a cell whose chosen pins on a net move to a new port NET_BREAK.

    devices names the instances (without the X) whose pins move; gates_only
    moves the gate pins of every MOS on the net instead.
    """
    block = cell_lines(text, cell)
    broken = f"{net}_BREAK"
    moved = 0
    out = []
    for line in block:
        tokens = line.split()
        if not tokens:
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            extra = [] if net in tokens[2:] else [net]
            out.append(" ".join([tokens[0], f"{cell}_{suffix}"] + tokens[2:] + extra + [broken]))
            continue
        if keyword == ".ends" or keyword.startswith("*"):
            out.append(line)
            continue
        positional = [t for t in tokens[1:] if "=" not in t]
        model = positional[-1].lower() if positional else ""
        nodes = positional[:-1]
        name = tokens[0][1:] if tokens[0][0] in "xX" else tokens[0]
        if gates_only:
            chosen = [1] if model in MOS_MODELS and len(nodes) > 1 and nodes[1] == net else []
        elif devices is not None and name.upper() in {d.upper() for d in devices}:
            chosen = [i for i, node in enumerate(nodes) if node == net]
        else:
            chosen = []
        if chosen:
            moved += len(chosen)
            for i in chosen:
                nodes[i] = broken
            rest = [t for t in tokens[1:] if "=" in t]
            line = " ".join([tokens[0]] + nodes + [positional[-1]] + rest)
        out.append(line)
    if moved == 0:
        raise ValueError(f"no pin of {cell} on {net} matched the probe rule")
    return "\n".join(out) + "\n"


def ports(text, cell):
    return cell_lines(text, cell)[0].split()[2:]


# Loop gain from Middlebrook's double injection

def loop_gain(driver, load, current):
    """T = (Tv Ti - 1) / (Tv + Ti + 2) from the voltage and current injections.

    driver and load are the voltages either side of the voltage probe with the
    voltage injected; current is the probe current with the current injected.
    """
    tv = -np.asarray(driver) / np.asarray(load)
    ti = np.asarray(current) / (1 - np.asarray(current))
    return (tv * ti - 1) / (tv + ti + 2)


def combine_sides(voltages, currents, sign):
    """Driver, load and current of a loop probed on one side, or on both with a sign on N.

    voltages holds the driver nodes then the load nodes, currents one probe
    current per side. sign -1 reads the differential loop, +1 the common mode.
    """
    if sign is None:
        return voltages[0], voltages[1], currents[0]
    if len(voltages) != 4 or len(currents) != 2 or sign not in (-1, 1):
        raise ValueError("a two-sided probe needs four voltages, two currents and a sign of +-1")
    driver = voltages[0] + sign * voltages[1]
    load = voltages[2] + sign * voltages[3]
    current = (currents[0] + sign * currents[1]) / 2
    return driver, load, current


def phase_margin(frequency, loop):
    """Phase margin (deg), unity-gain frequency and low-frequency gain (dB) of a loop gain."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.size < 2 or not np.all(np.isfinite(loop)):
        raise ValueError("loop gain is missing or not finite")
    magnitude = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))

    # last downward crossing of 0 dB
    crossings = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if crossings.size == 0:
        raise ValueError("loop gain never falls through 0 dB")
    k = crossings[-1]
    share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
    unity = frequency[k] * (frequency[k + 1] / frequency[k]) ** share
    at_unity = phase[k] + share * (phase[k + 1] - phase[k])
    margin = (180 + at_unity + 180) % 360 - 180
    return margin, unity, magnitude[0]


# Operating-point checks

FALLBACK = "transient op started"


def fell_back(log_text):
    """True when ngspice replaced a failed operating point by a transient one."""
    return FALLBACK in log_text.lower()


def level_faults(levels, windows):
    """Names of levels outside their (low, high) windows, or missing."""
    faults = []
    for name, (low, high) in windows.items():
        value = levels.get(name)
        if value is None or not np.isfinite(value):
            faults.append(f"{name} missing")
        elif not low <= value <= high:
            faults.append(f"{name} = {value:.4g} outside {low:.4g} .. {high:.4g}")
    return faults


def worst_headroom(rows, count=5):
    """The count (device, Vds - Vdsat) pairs with the least headroom."""
    if not rows:
        raise ValueError("no headroom rows")
    return sorted(rows, key=lambda row: row[1])[:count]


def read_operating_point(path):
    """Node voltages of an ASCII raw file written after op, without device-internal nodes."""
    text = Path(path).read_text()
    if "Values:" not in text or "Variables:" not in text:
        raise ValueError(f"{path} is not an ASCII raw file")
    header, values = text.split("Values:", 1)
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+\s*$", header.split("Variables:", 1)[1], re.MULTILINE)
    numbers = [float(token) for token in values.split()[1:]]
    if not names or len(numbers) != len(names):
        raise ValueError(f"{path} holds {len(names)} names and {len(numbers)} values")
    return {name[2:-1]: value for name, value in zip(names, numbers)
            if name.startswith("v(") and "#" not in name}


def nodeset_lines(voltages):
    """A .nodeset card that starts Newton at a known operating point."""
    if not voltages:
        raise ValueError("no node voltages")
    return ".nodeset\n" + "\n".join(f"+ v({node})={value:.9g}" for node, value in voltages.items())
