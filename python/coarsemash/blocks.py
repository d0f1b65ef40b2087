# Block simulations for the model

import re
from pathlib import Path

from . import transistor

FREQUENCY = 10e6


def node_deck(header, netlist, vdd, mode):
    """VS and V2 held at their levels, read the capacitance each node sees."""
    common = 0.55 * vdd
    return f"""* node capacitances for the model
.include {Path(header).resolve()}
.include {Path(netlist).resolve()}
{transistor.level_includes(['flash1', 'flash2'])}

vdd vdd 0 {vdd}
vmode mode 0 {vdd if mode else 0}
vckb ckb 0 0
xbias vdd 0 mode ib_ota ib_gm ib_cmp bias
xiref vdd 0 ib_cmp iref1 iref3 iref
xvcm vdd 0 vcm vcmo1 vcmo2 vcm

* VS side: flash 1 alone, the filter and DAC2 are in the model
vsp vsp 0 dc {common} ac 0.5
vsn vsn 0 dc {common} ac -0.5
xflash1 vdd 0 vsp vsn ckb ib_cmp q0 q1 q2 qb0 qb1 qb2 flash1

* V2 side: Gm2 and flash 2, with V1 at its level and DAC3 balanced
v1p v1p 0 {0.65 * vdd}
v1n v1n 0 {0.65 * vdd}
v2p v2p 0 dc {common} ac 0.5
v2n v2n 0 dc {common} ac -0.5
{transistor.held_dac3_sources(vdd)}
xgm vdd 0 v1p v1n v2p v2n xp xn vcmo2 ib_gm mode gm2
xdac3 vdd xp xn {transistor.HELD_DAC3_PINS} iref3 dac3
xflash2 vdd 0 v2p v2n ckb ib_cmp {' '.join(f'a{i}' for i in range(7))} {' '.join(f'b{i}' for i in range(7))} flash2

.control
op
ac lin 1 {FREQUENCY} {FREQUENCY}
let cs = abs(imag(i(vsp)))/(2*pi*{FREQUENCY}*0.5)
let c2 = abs(imag(i(v2p)))/(2*pi*{FREQUENCY}*0.5)
echo "node_vs_f = $&cs"
echo "node_v2_f = $&c2"
.endc
.end
"""


def node_capacitances(header, netlist, vdd, mode, folder):
    """Capacitance per side at VS (flash 1) and at V2 (Gm2, its C2 bank and flash 2)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "nodes.cir"
    deck.write_text(node_deck(header, netlist, vdd, mode))
    run = transistor.run_ngspice(deck, folder)
    found = dict(re.findall(r"^(node_\w+) = (\S+)$", run["log"].read_text(), re.MULTILINE))
    missing = [name for name in ("node_vs_f", "node_v2_f") if name not in found]
    if missing:
        raise RuntimeError(f"no {', '.join(missing)} in {run['log']}")
    return float(found["node_vs_f"]), float(found["node_v2_f"])


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def spice_number(text):
    match = re.fullmatch(r"([-+\d.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    suffix = match.group(2).lower()[:1]
    return float(match.group(1)) * SUFFIXES.get(suffix, 1.0)


def wire_load(netlist, name):
    """Value of a wire-load estimate capacitor, by instance name."""
    found = re.findall(rf"^{name}\s+\S+\s+\S+\s+(\S+)", Path(netlist).read_text(),
                       re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise KeyError(f"wire load {name} not found once in {netlist}")
    return spice_number(found[0])


def measured_parameters(params, header, netlist, vdd, mode, folder):
    """Loop parameters with the comparator and Gm2 loads of this corner."""
    flash1, v2_node = node_capacitances(header, netlist, vdd, mode, folder)
    return params.with_values(c_vs=flash1 + wire_load(netlist, "CWVP"), c_v2=v2_node - params.c2)
