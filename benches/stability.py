#!/usr/bin/env python3
# Loop stability bench

# Command bench: the CMFB and reference loops are opened in edited cell copies, which signoff drops from a deck

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from coarsemash import transistor  # noqa: E402
from coarsemash.transistor import say  # noqa: E402
from coarsemash.probe import (MOS_MODELS, cell_lines, combine_sides, fell_back,  # noqa: E402
                              level_faults, loop_gain, nodeset_lines, phase_margin,
                              read_operating_point, split_net, worst_headroom)

# held decisions: c1 = 2 of 0..3, c2 = 4 of 0..7
D1_HELD = (1, 1, 0)
D2_HELD = (1, 1, 1, 1, 0, 0, 0)

# DC servos, open in every AC analysis
SERVO_HENRY = 1e12
V1_SERVO_GAIN = 1e4
V2_SERVO_SIEMENS = 1.0

POINTS_PER_DECADE = 20
START_HZ = 1e4
STOP_HZ = 1e10

# probe pairs: driver-side nodes, load-side nodes
PROBES = {"oa": (("oa_p", "oa_n"), ("v1p", "v1n")),
          "gm": (("v2p", "v2n"), ("gcm_p", "gcm_n")),
          "ref": (("rg",), ("rg_b",))}

# loops: probe pair and injection sign on N; the integrator and the OTA's
# CMFB open at the same OTA outputs, differentially and in common mode
LOOPS = {
    "pm_int_deg": ("oa", -1),
    "pm_ota_cm_deg": ("oa", 1),
    "pm_gm_cm_deg": ("gm", 1),
    "pm_ref_deg": ("ref", None),
}

# the stage-1 core's instance, drawn or schematic
CORE = "xcore"

# cells whose saturated devices get a headroom print, by deck instance
HEADROOM_CELLS = {"xcore.xota": "ota", "xgm": "gm2", "xcore.xdac1": "dac1", "xdac3": "dac3",
                  "xbias": "bias", "xiref": "iref"}
# mode switches whose on-resistance is printed
SWITCHES = {"xcore.xfilter": ("s1_filter", ["MSAP", "MSAN", "MSIP", "MSIN", "MSFP", "MSFN"]),
            "xcore.xota": ("ota", ["MW1", "MW2"]),
            "xgm": ("gm2", ["MWP", "MWN"])}
SWITCH_LENGTH = 0.13e-6
SAMPLE_HZ = {0: 100e6, 1: 50e6}
ZERO_TIMES_FS = 10
# start-up devices of the bias cell idle in triode or off once it runs
START_UP = {"xbias.MS1", "xbias.MS2", "xbias.MS3"}
# devices below this drain current are off and carry no headroom figure
OFF_AMPS = 1e-9

LEVELS = {"vg_cm": "(v(vgp)+v(vgn))/2", "vg_diff": "v(vgp)-v(vgn)",
          "v1_cm": "(v(v1p)+v(v1n))/2", "v1_diff": "v(v1p)-v(v1n)",
          "v2_cm": "(v(v2p)+v(v2n))/2", "v2_diff": "v(v2p)-v(v2n)",
          "vcmo1_level": "v(vcmo1)", "vcmo2_level": "v(vcmo2)",
          "reference_gate": "v(rg)", "offset": "v(srcp)-v(srcn)"}
# a second solution further than this from the first is a second DC state
SAME_STATE_V = 5e-3


def variants(netlist_text):
    """Gm2 and iref with their common-mode sense and reference loops opened at a port."""
    gm = split_net(netlist_text, "gm2", "V2P", gates_only=True, suffix="p")
    gm = split_net(netlist_text + gm, "gm2_p", "V2N", gates_only=True, suffix="n")
    ref = split_net(netlist_text, "iref", "G", gates_only=True, suffix="p")
    return gm, ref


def instances(text, cell):
    """(name, nodes, model, parameters) of every device line of a cell."""
    found = []
    for line in cell_lines(text, cell)[1:-1]:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        positional = [t for t in tokens[1:] if "=" not in t]
        parameters = dict(t.lower().split("=", 1) for t in tokens[1:] if "=" in t)
        if positional:
            found.append((tokens[0][1:], positional[:-1], positional[-1], parameters))
    return found


def length(parameters):
    value = parameters.get("l", "0")
    scale = {"u": 1e-6, "n": 1e-9}.get(value[-1], 1)
    return float(value.rstrip("un")) * scale


def core_mapping(text, instance, cell):
    """Leaf port to drawn-core net for one instance of the core's SPICE level."""
    level = (transistor.ROOT / "spice" / "s1_core.spice").read_text()
    line = next((line.split() for line in cell_lines(level, "s1_core")[1:-1]
                 if line.split() and line.split()[0].lower() == instance), None)
    if line is None or line[-1] != cell:
        raise RuntimeError(f"s1_core has no instance {instance} of {cell}")
    ports = cell_lines(text, cell)[0].split()[2:]
    return {port.upper(): net for port, net in zip(ports, line[1:-1])}


def core_net(mapping, instance, net):
    return mapping.get(net.upper(), f"{instance}_{net}").lower()


def drawn_devices(text, path, cell, name):
    """Devices of the drawn core's extraction that stand for one schematic device."""
    instance = path.split(".", 1)[1]
    mapping = core_mapping(text, instance, cell)
    _, nodes, model, parameters = next(d for d in instances(text, cell) if d[0].upper() == name.upper())
    wanted = [core_net(mapping, instance, net) for net in nodes]
    matches = []
    for device, drawn_nodes, drawn_model, drawn_parameters in instances(text, "s1_core"):
        got = [net.lower() for net in drawn_nodes]
        if (drawn_model == model and len(got) == len(wanted) and got[1] == wanted[1]
                and {got[0], got[2]} == {wanted[0], wanted[2]}
                and abs(length(drawn_parameters) - length(parameters)) < 1e-9):
            matches.append(device)
    if not matches:
        raise RuntimeError(f"no device of the drawn core stands for {path}.{name}")
    return matches


def device_vectors(text, path, cell, name, model):
    """ngspice vectors of one schematic device: itself, or its fingers in the drawn core."""
    if path.startswith(f"{CORE}.") and transistor.defines(text, "s1_core"):
        return [f"@n.{CORE}.x{device.lower()}.n{model}" for device in drawn_devices(text, path, cell, name)]
    return [f"@n.{path}.x{name.lower()}.n{model}"]


def headroom_devices(text):
    """(instance path, vector) of every MOSFET, or finger, that is meant to run saturated."""
    devices = []
    for instance, cell in HEADROOM_CELLS.items():
        for name, nodes, model, parameters in instances(text, cell):
            path = f"{instance}.{name}"
            if (model in MOS_MODELS and length(parameters) > SWITCH_LENGTH * 1.01
                    and path not in START_UP):
                devices += [(path, vector) for vector in device_vectors(text, instance, cell, name, model)]
    return devices


def switch_capacitors(text):
    """(instance path, switch vectors, capacitance expression) for each mode switch."""
    pairs = []
    for instance, (cell, names) in SWITCHES.items():
        devices = instances(text, cell)
        for name in names:
            nodes, model = next((d[1], d[2]) for d in devices if d[0].upper() == name)
            drain = nodes[0]
            switch = device_vectors(text, instance, cell, name, model)
            # the capacitor on the drain may be drawn as parallel units
            if instance.startswith(f"{CORE}.") and transistor.defines(text, "s1_core"):
                leaf = instance.split(".", 1)[1]
                net = core_net(core_mapping(text, leaf, cell), leaf, drain)
                units = [f"@c.{CORE}.x{d[0].lower()}.c1[capacitance]" for d in instances(text, "s1_core")
                         if d[2] == "cap_cmim" and net in (n.lower() for n in d[1])]
            else:
                units = [f"@c.{instance}.x{d[0].lower()}.c1[capacitance]" for d in devices
                         if d[2] == "cap_cmim" and drain in d[1]]
            if not units:
                raise RuntimeError(f"no cap_cmim on the drain of {cell} {name}")
            pairs.append((f"{instance}.{name}", switch, " + ".join(units)))
    return pairs


def level_prints():
    lines = []
    for name, expression in LEVELS.items():
        lines += [f"let {name} = {expression}", f'echo "level {name} $&{name}"']
    return "\n".join(lines)


def device_prints(text):
    """Control lines that print headroom and switch resistance at the operating point."""
    lines = []
    for name, vector in headroom_devices(text):
        lines.append(f"let margin = {vector}[vsat]")
        lines.append(f"let current = abs({vector}[ids])")
        lines.append(f'echo "headroom {name} $&margin $&current"')
    for name, vectors, capacitor in switch_capacitors(text):
        conductance = " + ".join(f"{vector}[gds]" for vector in vectors)
        lines.append(f"let ron = 1/({conductance})")
        lines.append(f"let farad = {capacitor}")
        lines.append(f'echo "switch {name} $&ron $&farad"')
    return "\n".join(lines)


def level_windows(vdd):
    """Levels that the architecture gives, with room for the corners."""
    return {"vg_cm": (0.2 * vdd, 0.4 * vdd),
            "v1_cm": (0.55 * vdd, 0.75 * vdd),
            "vg_diff": (-5e-3, 5e-3),
            "v1_diff": (-1e-3, 1e-3),
            "v2_diff": (-1e-3, 1e-3),
            "v2_cm": (0.45 * vdd, 0.65 * vdd)}


def held_sources(vdd):
    """DAC bits and flash outputs held at the chosen codes."""
    lines = []
    for i, bit in enumerate(D1_HELD):
        lines += [f"vq1_{i} q1{i} 0 {vdd * bit}", f"vqb1_{i} qb1{i} 0 {vdd * (1 - bit)}"]
    for i, bit in enumerate(D2_HELD):
        lines += [f"vd2_{i} e{i} 0 {vdd * bit}", f"vdb2_{i} eb{i} 0 {vdd * (1 - bit)}",
                  f"vq2_{i} q2{i} 0 {vdd * bit}", f"vqb2_{i} qb2{i} 0 {vdd * (1 - bit)}"]
    return "\n".join(lines)


def probe_lines():
    lines = []
    for tag, (drivers, loads) in PROBES.items():
        for side, (a, b) in enumerate(zip(drivers, loads)):
            lines.append(f"vp_{tag}{side} {b} {a} dc 0 ac 0")
            lines.append(f"ip_{tag}{side} 0 {b} dc 0 ac 0")
    return "\n".join(lines)


def analyses():
    """Voltage then current injection for each loop, both sides at once."""
    blocks = []
    for name, (tag, sign) in LOOPS.items():
        loop = name.split("_")[1]
        drivers, loads = PROBES[tag]
        signs = [1] if sign is None else [1, sign]
        lines = [f"* {name}"]
        for kind, saved in (("vp", " ".join(f"v({n})" for n in drivers + loads)),
                            ("ip", " ".join(f"i(vp_{tag}{i})" for i in range(len(signs))))):
            for i, s in enumerate(signs):
                lines += [f"alter {kind}_{tag}{i} acmag=1",
                          f"alter {kind}_{tag}{i} acphase={0 if s > 0 else 180}"]
            lines += [f"ac dec {POINTS_PER_DECADE} {START_HZ} {STOP_HZ}",
                      f"wrdata {loop}_{kind[0]}.txt {saved}"]
            lines += [f"alter {kind}_{tag}{i} acmag=0" for i in range(len(signs))]
        blocks.append("\n".join(lines))
    return "\n".join(blocks)


def deck(header, netlist, vdd, mode, control, start, options=""):
    """The bench circuit with its control block, Newton start and extra options."""
    text = Path(netlist).read_text()
    gm, ref = variants(text)
    e = " ".join(f"e{i}" for i in range(7))
    eb = " ".join(f"eb{i}" for i in range(7))
    q2 = " ".join(f"q2{i}" for i in range(7))
    qb2 = " ".join(f"qb2{i}" for i in range(7))
    return f"""* loop stability with held DAC codes
.include {Path(header).resolve()}
.include {Path(netlist).resolve()}
{gm}
{ref}
{transistor.level_includes(['s1_core', 'flash1', 'flash2'], netlist)}
.options method=gear reltol=1e-4 {options}

vdd vdd 0 {vdd}
vmode mode 0 {vdd if mode else 0}
vck ck 0 {vdd}
vckb ckb 0 0

* input driver, offset set by the V1 servo
ecm cm 0 vcm 0 1
eofsp srcp cm f1 0 {-V1_SERVO_GAIN / 2}
eofsn srcn cm f1 0 {V1_SERVO_GAIN / 2}
rsp srcp inp {transistor.SOURCE_OHMS}
rsn srcn inn {transistor.SOURCE_OHMS}

* V1 servo: differential V1 through a 1 TH inductor, zero in AC
es1 s1 0 v1p v1n 1
ls1 s1 f1 {SERVO_HENRY}
rf1 f1 0 1

* V2 servo: differential current into the fold nodes, zero in AC
es2 s2 0 v2p v2n 1
ls2 s2 f2 {SERVO_HENRY}
rf2 f2 0 1
gs2n 0 xn f2 0 {V2_SERVO_SIEMENS}
gs2p 0 xp f2 0 {-V2_SERVO_SIEMENS}

* held DAC bits and comparator outputs
{held_sources(vdd)}

xbias vdd 0 mode ib_ota ib_gm ib_cmp ib_ref bias
xiref vdd 0 ib_ref iref1 iref3 rg rg_b iref_p
xvcm vdd 0 vcm vcmo1 vcmo2 vcm
* stage-1 core, its latches transparent; both loops open between OP/ON and V1
xcore vdd 0 inp inn vgp vgn oa_p oa_n v1p v1n vsp vsn q10 q11 q12 ck ckb d0 d1 d2 db0 db1 db2
+ 0 0 vdd mode ib_ota iref1 vcmo1 s1_core
xflash1 vdd 0 vsp vsn ckb ib_cmp q10 q11 q12 qb10 qb11 qb12 flash1
xgm vdd 0 v1p v1n v2p v2n xp xn vcmo2 ib_gm mode iref3 gcm_p gcm_n gm2_p_n
xdac3 vdd xp xn {e} {eb} iref3 dac3
xcdac3 vdd 0 v2p v2n {e} {eb} mode cdac3
xflash2 vdd 0 v2p v2n ckb ib_cmp {q2} {qb2} flash2

* loop probes, all at 0 V and 0 A until injected
{probe_lines()}

{start}

.control
{control}
rusage all
.endc
.end
"""


def start(vdd, vg, v1, v2, reference=None):
    """Newton start for the integrator, CMFB and reference loop nodes."""
    nodes = {"vgp": vg, "vgn": vg, "v1p": v1, "v1n": v1, "oa_p": v1, "oa_n": v1,
             "v2p": v2, "v2n": v2, "gcm_p": v2, "gcm_n": v2}
    if reference is not None:
        nodes.update(rg=reference, rg_b=reference)
    return ".nodeset " + " ".join(f"v({node})={value * vdd:.4g}" for node, value in nodes.items())


# first start at the levels of the architecture, then two from the rails
STARTS = {"op": (0.3, 0.65, 0.55, None),
          "op_low": (0.05, 0.05, 0.05, 0.05),
          "op_high": (0.95, 0.95, 0.95, 0.95)}


def complex_columns(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 10:
        raise ValueError(f"{path} holds no AC sweep")
    frequency = data[:, 0]
    values = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(data.shape[1] // 3)]
    return frequency, values


def loop_margin(folder, name):
    """Phase margin, unity frequency and low-frequency gain of one probed loop."""
    sign = LOOPS[name][1]
    loop = name.split("_")[1]
    frequency, voltages = complex_columns(folder / f"{loop}_v.txt")
    _, currents = complex_columns(folder / f"{loop}_i.txt")
    return phase_margin(frequency, loop_gain(*combine_sides(voltages, currents, sign)))


def parse_prints(log):
    levels = {name: float(value) for name, value in
              re.findall(r"^level (\w+) (\S+)$", log, re.MULTILINE)}
    headroom = [(name, float(margin), float(current)) for name, margin, current in
                re.findall(r"^headroom (\S+) (\S+) (\S+)$", log, re.MULTILINE)]
    switches = [(name, float(ohm), float(farad)) for name, ohm, farad in
                re.findall(r"^switch (\S+) (\S+) (\S+)$", log, re.MULTILINE)]
    return levels, headroom, switches


def main():
    corner = transistor.bench_corner()
    vdd, mode, folder = corner.vdd, corner.mode, corner.folder
    say(f"corner {corner.name}, mode {mode}")
    text = Path(corner.netlist).read_text()

    # solve the operating point, then sweep the loops from it
    # Every AC sweep solves the operating point again and needs gmin stepping
    # from a cold start, so the sweeps start from a nodeset of every node.
    (folder / "op.raw").unlink(missing_ok=True)
    cpu = 0.0
    logs = {}
    for name in list(STARTS) + ["ac"]:
        if name == "ac":
            control = analyses()
            first = nodeset_lines(read_operating_point(folder / "op.raw"))
        elif name == "op":
            control = f"op\n{level_prints()}\n{device_prints(text)}\nset filetype=ascii\nwrite op.raw all"
            first = start(vdd, *STARTS[name])
        else:
            control = f"op\n{level_prints()}"
            first = start(vdd, *STARTS[name])
        path = folder / f"stability_{name}.cir"
        # Plain Newton never converges from the architecture's levels here, so
        # that start goes straight to gmin stepping, which halves its cost. A
        # rail start tries plain Newton first and gmin stepping alone second:
        # each of the two has failed alone from one rail at one corner.
        tries = ["noopiter"] if name == "op" else ["", "noopiter"]
        for options in tries:
            path.write_text(deck(corner.header, corner.netlist, vdd, mode, control, first, options))
            run = transistor.run_ngspice(path, folder)
            cpu += run["cpu_s"]
            logs[name] = run["log"].read_text()
            if not fell_back(logs[name]):
                break
            say(f"{name}: Newton failed with options '{options}'")

        # refuse a transient operating point, where the servos do nothing
        if fell_back(logs[name]):
            say(f"Newton failed and ngspice fell back to a transient operating point (see {run['log']})")
            return 1
    print(f"ngspice_cpu_s = {cpu:.1f}")
    log = logs["op"]

    # the same state from every start
    levels = parse_prints(log)[0]
    for name in STARTS:
        other = parse_prints(logs[name])[0]
        moved = {key: other.get(key, np.inf) - value for key, value in levels.items()
                 if abs(other.get(key, np.inf) - value) > SAME_STATE_V}
        if moved:
            say(f"second DC state from the {name} start: "
                + ", ".join(f"{key} moved {value:+.3g} V" for key, value in moved.items()))
            return 1
    say(f"the same operating point from {len(STARTS)} starts")

    # levels against the architecture
    levels, headroom, switches = parse_prints(log)
    for name in ("vg_cm", "vg_diff", "v1_cm", "v1_diff", "v2_cm", "v2_diff", "offset"):
        if name in levels:
            print(f"{name}_v = {levels[name]:.5g}")
    print(f"v2_cm_error_v = {levels.get('v2_cm', np.nan) - levels.get('vcmo2_level', np.nan):.4g}")
    faults = level_faults(levels, level_windows(vdd))
    if faults:
        say("operating point off its levels: " + "; ".join(faults))
        return 1

    # headroom of every saturated device that carries current
    on = [(name, margin) for name, margin, current in headroom if current > OFF_AMPS]
    say(f"headroom (Vds - Vdsat) of {len(on)} saturated devices, least first:")
    for name, margin in worst_headroom(on, len(on)):
        say(f"  {name:14s} {margin * 1e3:8.1f} mV")
    print(f"headroom_min_mv = {worst_headroom(on, 1)[0][1] * 1e3:.1f}")

    # mode switches: on-resistance and the zero it makes with its capacitor
    if not switches:
        raise RuntimeError("no mode-switch rows in the log")
    if not mode:
        say(f"mode switches are off in the 100 MS/s mode, at least {min(s[1] for s in switches):.3g} Ohm")
    else:
        say(f"mode switches, zero against {ZERO_TIMES_FS} fs = {ZERO_TIMES_FS * SAMPLE_HZ[mode] / 1e6:.0f} MHz:")
        for name, ohm, farad in switches:
            zero = 1 / (2 * np.pi * ohm * farad)
            say(f"  {name:14s} {ohm:8.1f} Ohm {farad * 1e15:7.1f} fF  zero {zero / 1e6:7.1f} MHz")
        worst = max(switches, key=lambda s: s[1] * s[2])
        print(f"switch_ron_max_ohm = {max(s[1] for s in switches):.1f}")
        print(f"switch_zero_min_mhz = {1 / (2 * np.pi * worst[1] * worst[2]) / 1e6:.1f}")

    for name in LOOPS:
        margin, unity, low = loop_margin(folder, name)
        print(f"{name} = {margin:.2f}")
        print(f"{name.replace('_deg', '_unity_mhz')} = {unity / 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
