# Device values from the cell netlist

import math
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import replace
from pathlib import Path

import numpy as np

MEASURE_VOLTAGE = 0.1
MEASURE_FREQUENCY = 1e6
KIT = "ihp-sg13g2"
MODELS = {"rppd": "resistor", "cap_cmim": "capacitor"}

SIDES = ("P", "N")
FILTER = {
    "r_direct": ["RINP", "RINN"],
    "r_cross": ["RXP", "RXN"],
    "r_ff1": ["RF1P", "RF1N"],
    "r_ff2": ["RF2P", "RF2N"],
    "r_lf": ["RLP", "RLN"],
}
FILTER_SWITCHED = {
    "c_cross": (["CAP", "CAN"], ["CAP2", "CAN2"]),
    "c_int": (["CIP", "CIN"], ["CIP2", "CIN2"]),
    "c_ff": (["CFP", "CFN"], ["CFP2", "CFN2"]),
}
TRIM = [[f"RT{bit}{side}" for side in SIDES] for bit in range(3)]
DAC2_RESISTORS = [f"RD{unit}{side}" for unit in range(3) for side in SIDES]
DAC2_CAPACITORS = [f"CD{unit}{side}" for unit in range(3) for side in SIDES]
DAC2_SECOND = [f"CD{unit}{side}B" for unit in range(3) for side in SIDES]
CDAC3_UNITS = [f"C{unit}{side}" for unit in range(7) for side in SIDES]
CDAC3_SECOND = [f"C{unit}{side}B" for unit in range(7) for side in SIDES]
C2 = (["C2P", "C2N"], ["C2P2", "C2N2"])

LINE_BAND = (2e6, 50e6)
LINE_SWEEP = "dec 20 2meg 50meg"
LINE_LEVEL = 0.55

# A pi two-port of first order leaves 12 % of Y11 of the longest trim leg
# (omega RC near 2.7 at 50 MHz) unexplained at the top of the band, so the fit
# may miss by up to 15 %.
LINE_TOLERANCE = 0.15


def read_devices(netlist_path):
    """rppd and cap_cmim instances of every .subckt, keyed by (cell, name)."""
    text = Path(netlist_path).read_text()

    # join continuation lines and drop comments
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())

    devices = {}
    cell = None
    for line in lines:
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            cell = tokens[1].lower()
        elif keyword == ".ends":
            cell = None
        elif cell and keyword.startswith("x"):
            positional = [t for t in tokens[1:] if "=" not in t]
            model = positional[-1].lower()
            if model not in MODELS:
                continue
            parameters = dict(re.findall(r"(\w+)\s*=\s*(\S+)", line[len(tokens[0]):]))
            name = tokens[0][1:].upper()
            devices[(cell, name)] = (model, positional[:-1], parameters)
    return devices


def _deck(devices, header_text):
    lines = ["* device values at the corner", header_text.strip()]
    for index, (key, (model, nodes, parameters)) in enumerate(devices.items()):
        values = " ".join(f"{k}={v}" for k, v in parameters.items())
        if model == "rppd":
            lines.append(f"vm{index} n{index} 0 dc {MEASURE_VOLTAGE}")
            lines.append(f"xd{index} n{index} 0 0 rppd {values}")
        else:
            lines.append(f"vm{index} n{index} 0 dc 0 ac 1")
            lines.append(f"xd{index} n{index} 0 cap_cmim {values}")
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print i(vm{i})" for i, (_, (m, _, _)) in enumerate(devices.items()) if m == "rppd"]
    lines.append(f"ac lin 1 {MEASURE_FREQUENCY} {MEASURE_FREQUENCY}")
    lines += [f"print i(vm{i})" for i, (_, (m, _, _)) in enumerate(devices.items()) if m != "rppd"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def measure_devices(devices, header_path, workdir=None):
    """Resistance or capacitance of every device, each instantiated alone."""
    header_text = Path(header_path).read_text()
    folder = Path(workdir) if workdir else Path(tempfile.mkdtemp(prefix="coarsemash_devices_"))
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ)
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    environment["PDK"] = KIT

    # load the kit's OSDI models through its start-up file
    startup = Path(environment["PDK_ROOT"]) / environment["PDK"] / "libs.tech/ngspice/.spiceinit"
    if not (folder / ".spiceinit").exists():
        if not startup.exists():
            raise FileNotFoundError(f"no ngspice start-up file at {startup}")
        shutil.copy(startup, folder / ".spiceinit")

    deck = folder / "devices.cir"
    deck.write_text(_deck(devices, header_text))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                         capture_output=True, text=True, check=False)
    (folder / "devices.log").write_text(run.stdout + run.stderr)

    # read one current per device
    currents = {}
    for match in re.finditer(r"^i\(vm(\d+)\)\s*=\s*(\S+)", run.stdout, re.MULTILINE):
        currents[int(match.group(1))] = [float(x) for x in match.group(2).split(",")]
    values = {}
    for index, (key, (model, _, _)) in enumerate(devices.items()):
        if index not in currents:
            raise RuntimeError(f"ngspice gave no current for {key[1]} (see {folder}/devices.log)")
        current = currents[index]
        if model == "rppd":
            value = MEASURE_VOLTAGE / abs(current[0])
        else:
            value = abs(current[1]) / (2 * math.pi * MEASURE_FREQUENCY)
        if not math.isfinite(value) or value <= 0:
            raise RuntimeError(f"no valid value for {key[1]}")
        values[key] = value
    return values


def resistor_chains(devices):
    """Every rppd as drawn, keyed by (cell, name): its unit geometry and how many units it has in series."""
    chains = {}
    for (cell, name), (model, _, parameters) in devices.items():
        if model != "rppd":
            continue
        base = re.sub(r"_\d+$", "", name)
        geometry = tuple(sorted(parameters.items()))
        units = chains.setdefault((cell, base), [geometry, 0])
        if units[0] != geometry:
            raise ValueError(f"units of {base} in {cell} differ in geometry")
        units[1] += 1
    return {key: (geometry, count) for key, (geometry, count) in chains.items()}


def line_deck(geometry, count, header_text, vdd):
    """One resistor as drawn, its units in series over the body at ground, driven from each end in turn."""
    values = " ".join(f"{k}={v}" for k, v in geometry)
    nodes = ["a"] + [f"n{k}" for k in range(1, count)] + ["b"]
    units = "\n".join(f"xu{k} {nodes[k]} {nodes[k + 1]} 0 rppd {values}" for k in range(count))
    level = LINE_LEVEL * vdd
    return f"""* rppd two-port of one resistor as drawn
{header_text.strip()}
va a 0 dc {level} ac 1
vb b 0 dc {level} ac 0
{units}
.control
set num_threads=1
ac {LINE_SWEEP}
wrdata line_a.txt i(va) i(vb)
alter @va[acmag]=0
alter @vb[acmag]=1
ac {LINE_SWEEP}
wrdata line_b.txt i(va) i(vb)
.endc
.end
"""


def read_port_currents(path):
    """Frequency and the complex currents that the two port sources deliver."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"no AC sweep at {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.ndim != 2 or data.shape[1] != 6 or data.shape[0] < 5:
        raise ValueError(f"{path} does not hold two swept currents")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds non-finite values")

    # ngspice counts a source's current into its positive node
    frequency = data[:, 0]
    return frequency, -(data[:, 1] + 1j * data[:, 2]), -(data[:, 4] + 1j * data[:, 5])


def fit_two_port(frequency, y11, y21, y12, y22, band=LINE_BAND):
    """Series conductance, bridging capacitance and both end capacitances of a pi two-port.

    The series admittance G + s B is fitted to -Y21 and -Y12, each end's
    capacitance to what Y11 or Y22 holds beyond it. The fit must explain
    every admittance within LINE_TOLERANCE of its magnitude over the band.
    """
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or np.any(np.diff(frequency) <= 0):
        raise ValueError("the sweep's frequencies do not rise")
    keep = (frequency >= band[0] * 0.999) & (frequency <= band[1] * 1.001)
    if np.count_nonzero(keep) < 5:
        raise ValueError(f"fewer than five points of the sweep in {band[0]:.3g} to {band[1]:.3g} Hz")
    admittances = [np.asarray(y, dtype=complex)[keep] for y in (y11, y21, y12, y22)]
    if not all(np.all(np.isfinite(y)) for y in admittances):
        raise ValueError("the sweep holds non-finite admittances")
    y11, y21, y12, y22 = admittances
    omega = 2 * np.pi * frequency[keep]

    # series admittance, weighted to hold the relative error flat
    series = -(y21 + y12) / 2
    weight = 1.0 / np.abs(series)
    columns = np.column_stack([np.ones_like(omega), 1j * omega]) * weight[:, None]
    target = series * weight
    (conductance, bridge), *_ = np.linalg.lstsq(np.vstack([columns.real, columns.imag]),
                                                np.concatenate([target.real, target.imag]),
                                                rcond=None)
    if not conductance > 0:
        raise ValueError("the fitted series conductance is not positive")

    # end capacitances beyond the series admittance
    fitted = conductance + 1j * omega * bridge
    first = float(np.sum(omega * (y11 - fitted).imag) / np.sum(omega ** 2))
    second = float(np.sum(omega * (y22 - fitted).imag) / np.sum(omega ** 2))

    # check the fit against all four admittances
    model = {"Y11": fitted + 1j * omega * first, "Y21": -fitted, "Y12": -fitted,
             "Y22": fitted + 1j * omega * second}
    for name, measured in zip(("Y11", "Y21", "Y12", "Y22"), admittances):
        error = float(np.max(np.abs(model[name] - measured) / np.abs(measured)))
        if not error <= LINE_TOLERANCE:
            raise ValueError(f"the pi two-port misses {name} by {error:.1%} of its magnitude")
    return float(conductance), float(bridge), first, second


def measure_lines(chains, header_path, vdd, workdir):
    """Fitted two-port of every distinct resistor geometry, one AC deck each, keyed like chains."""
    header_text = Path(header_path).read_text()
    folder = Path(workdir)
    environment = dict(os.environ)
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    environment["PDK"] = KIT
    fits = {}
    shapes = {}
    for key, shape in chains.items():
        if shape not in shapes:
            index = len(shapes)
            deck_folder = folder / f"line{index}"
            deck_folder.mkdir(parents=True, exist_ok=True)
            shutil.copy(folder / ".spiceinit", deck_folder / ".spiceinit")
            deck = deck_folder / "line.cir"
            deck.write_text(line_deck(*shape, header_text, vdd))
            run = subprocess.run(["ngspice", "-b", deck.name], cwd=deck_folder, env=environment,
                                 capture_output=True, text=True, check=False)
            (deck_folder / "line.log").write_text(run.stdout + run.stderr)
            frequency, y11, y21 = read_port_currents(deck_folder / "line_a.txt")
            other, y12, y22 = read_port_currents(deck_folder / "line_b.txt")
            if not np.array_equal(frequency, other):
                raise ValueError(f"the two sweeps in {deck_folder} differ in frequency")
            shapes[shape] = fit_two_port(frequency, y11, y21, y12, y22)
        fits[key] = shapes[shape]
    return fits


def _line(fits, cell, names):
    # bridging and end capacitances of a resistor, averaged over its instances
    found = [fits[(cell, name)] for name in names]
    return tuple(float(np.mean([fit[k] for fit in found])) for k in (1, 2, 3))


def _total(values, cell, name):
    # A device drawn as units (NAME_1, NAME_2, ...) is the sum of its units: series
    # segments for rppd, parallel units for cap_cmim.
    if (cell, name) in values:
        return values[(cell, name)]
    units = [value for (unit_cell, unit), value in values.items()
             if unit_cell == cell and re.fullmatch(rf"{re.escape(name)}_\d+", unit)]
    if not units:
        raise KeyError(f"cell {cell} lacks {name}")
    return sum(units)


def _mean(values, cell, names):
    return sum(_total(values, cell, name) for name in names) / len(names)


def parameters_from_netlist(cls, netlist_path, header_path, mode, vdd, trim_code=4,
                            workdir=None, **overrides):
    wanted = {"s1_filter", "dac2", "cdac3", "gm2"}
    devices = {key: device for key, device in read_devices(netlist_path).items()
               if key[0] in wanted}
    if not devices:
        raise ValueError(f"{netlist_path} holds no rppd or cap_cmim of the loop cells")
    folder = Path(workdir) if workdir else Path(tempfile.mkdtemp(prefix="coarsemash_devices_"))
    values = measure_devices(devices, header_path, folder)

    # stage-1 filter
    measured = {field: _mean(values, "s1_filter", names) for field, names in FILTER.items()}
    for field, (first, second) in FILTER_SWITCHED.items():
        measured[field] = _mean(values, "s1_filter", first)
        if mode == 1:
            measured[field] += _mean(values, "s1_filter", second)
    measured["r_trim"] = tuple(_mean(values, "s1_filter", names) for names in TRIM)

    # DAC2, whose second CDAC2 halves load VS at a fixed level in mode 0
    measured["r_dac2_unit"] = _mean(values, "dac2", DAC2_RESISTORS)
    second = _mean(values, "dac2", DAC2_SECOND)
    measured["c_dac2_unit"] = _mean(values, "dac2", DAC2_CAPACITORS) + (second if mode == 1 else 0.0)
    measured["c_dac2_idle"] = 3 * second if mode == 0 else 0.0

    # CDAC3 and C2
    second = _mean(values, "cdac3", CDAC3_SECOND)
    measured["c_dac3_unit"] = _mean(values, "cdac3", CDAC3_UNITS) + (second if mode == 1 else 0.0)
    measured["c_dac3_idle"] = 7 * second if mode == 0 else 0.0
    measured["c2"] = _mean(values, "gm2", C2[0]) + (_mean(values, "gm2", C2[1]) if mode == 1 else 0.0)

    # rppd capacitances over the band
    fits = measure_lines(resistor_chains(devices), header_path, vdd, folder)
    for field, names in FILTER.items():
        measured[f"{field}_line"] = _line(fits, "s1_filter", names)
    measured["r_trim_line"] = tuple(_line(fits, "s1_filter", names) for names in TRIM)
    measured["r_dac2_line"] = _line(fits, "dac2", DAC2_RESISTORS)

    base = cls.nominal(mode, vdd)
    measured.update(trim_code=trim_code, devices={name: v for (_, name), v in values.items()})
    measured.update(overrides)
    return replace(base, **measured)
