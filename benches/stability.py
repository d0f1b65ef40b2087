#!/usr/bin/env python3
# Loop stability bench

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from coarsemash import transistor  # noqa: E402
from coarsemash.transistor import say  # noqa: E402
from coarsemash.probe import MOS_MODELS, cell_lines, split_net  # noqa: E402

# DAC codes held during the search: c1 = 2, c2 = 4
D1_HELD = (1, 1, 0)
D2_HELD = (1, 1, 1, 1, 0, 0, 0)
V2_WINDOW = 0.02
OFFSET_LIMIT = 0.6
COARSE_STEP = 0.005
REFINEMENTS = 4
POINTS = 100
POINTS_PER_DECADE = 40
START_HZ = 1e3
STOP_HZ = 1e10

# probe pairs: driver-side nodes, load-side nodes, injection sign on N
LOOPS = {
    "pm_int_deg": (("oa_p", "oa_n"), ("v1p", "v1n"), -1),
    "pm_ota_cm_deg": (("oa_p", "oa_n"), ("ocm_p", "ocm_n"), 1),
    "pm_gm_cm_deg": (("v2p", "v2n"), ("gcm_p", "gcm_n"), 1),
    "pm_ref_deg": (("rg",), ("rg_b",), None),
}


def variants(netlist_text):
    """Cells with their common-mode sense and reference loops opened at a port."""
    ota = split_net(netlist_text, "ota", "OUTP", devices=["RS1"], suffix="p")
    ota = split_net(netlist_text + ota, "ota_p", "OUTN", devices=["RS2"], suffix="n")
    gm = split_net(netlist_text, "gm2", "V2P", gates_only=True, suffix="p")
    gm = split_net(netlist_text + gm, "gm2_p", "V2N", gates_only=True, suffix="n")
    ref = split_net(netlist_text, "iref", "G", gates_only=True, suffix="p")
    return ota, gm, ref


# cells whose saturated devices get a headroom print, by deck instance
HEADROOM_CELLS = {"xota": "ota", "xgm": "gm2", "xdac1": "dac1", "xdac3": "dac3",
                  "xbias": "bias", "xiref": "iref"}
# mode switches whose on-resistance is printed
SWITCHES = {"xfilter": ["MSAP", "MSAN", "MSIP", "MSIN", "MSFP", "MSFN"]}


def mos_devices(text, cell):
    """(name, model) of every MOSFET instance of a cell."""
    devices = []
    for line in cell_lines(text, cell)[1:-1]:
        tokens = line.split()
        positional = [t for t in tokens[1:] if "=" not in t]
        if positional and positional[-1] in MOS_MODELS:
            devices.append((tokens[0][1:], positional[-1]))
    return devices


def operating_prints(text):
    """Control lines that print the headroom and switch resistance at the operating point."""
    lines = []
    for instance, cell in HEADROOM_CELLS.items():
        for name, model in mos_devices(text, cell):
            lines.append(f"let margin = @n.{instance}.x{name.lower()}.n{model}[vsat]")
            lines.append(f'echo "headroom {instance}.{name} $&margin V"')
    for instance, names in SWITCHES.items():
        for name in names:
            vector = f"@n.{instance}.x{name.lower()}.nsg13_lv_nmos[gds]"
            lines.append(f"let ron = 1/{vector}")
            lines.append(f'echo "switch {instance}.{name} $&ron Ohm"')
    return "\n".join(lines)


def refinements():
    """DC sweeps around the last zero of V2, each POINTS / 2 times finer."""
    lines = []
    span = COARSE_STEP
    for _ in range(REFINEMENTS):
        step = 2 * span / POINTS
        lines += [f"let low = found-{span}", f"let high = found+{span}",
                  'set low = "$&low"', 'set high = "$&high"',
                  f"dc vofs $low $high {step}",
                  "let v2d = v(v2p)-v(v2n)",
                  "meas dc found when v2d=0"]
        span = 2 * step
    return "\n".join(lines)


def deck(header, netlist, vdd, mode):
    text = Path(netlist).read_text()
    ota, gm, ref = variants(text)
    bits1 = "\n".join(f"vd1_{i} d{i} 0 {vdd * b}\nvdb1_{i} db{i} 0 {vdd * (1 - b)}"
                     for i, b in enumerate(D1_HELD))
    bits2 = "\n".join(f"vd2_{i} e{i} 0 {vdd * b}\nvdb2_{i} eb{i} 0 {vdd * (1 - b)}"
                     for i, b in enumerate(D2_HELD))
    e = " ".join(f"e{i}" for i in range(7))
    eb = " ".join(f"eb{i}" for i in range(7))
    probes = []
    for name, (drivers, loads, sign) in LOOPS.items():
        tag = name.split("_")[1]
        for side, (a, b) in enumerate(zip(drivers, loads)):
            probes.append(f"vp_{tag}{side} {b} {a} dc 0 ac 0")
            probes.append(f"ip_{tag}{side} 0 {b} dc 0 ac 0")
    analyses = []
    for name, (drivers, loads, sign) in LOOPS.items():
        tag = name.split("_")[1]
        signs = [1] if sign is None else [1, sign]
        lines = [f"* {name}"]
        for i, s in enumerate(signs):
            lines += [f"alter vp_{tag}{i} acmag=1", f"alter vp_{tag}{i} acphase={0 if s > 0 else 180}"]
        nodes = " ".join(f"v({n})" for n in drivers + loads)
        lines += [f"ac dec {POINTS_PER_DECADE} {START_HZ} {STOP_HZ}", f"wrdata {tag}_v.txt {nodes}"]
        lines += [f"alter vp_{tag}{i} acmag=0" for i in range(len(signs))]
        for i, s in enumerate(signs):
            lines += [f"alter ip_{tag}{i} acmag=1", f"alter ip_{tag}{i} acphase={0 if s > 0 else 180}"]
        currents = " ".join(f"i(vp_{tag}{i})" for i in range(len(signs)))
        lines += [f"ac dec {POINTS_PER_DECADE} {START_HZ} {STOP_HZ}", f"wrdata {tag}_i.txt {currents}"]
        lines += [f"alter ip_{tag}{i} acmag=0" for i in range(len(signs))]
        analyses.append("\n".join(lines) + "\n")
    return f"""* loop stability with held DAC codes
.include {Path(header).resolve()}
.include {Path(netlist).resolve()}
{ota}
{gm}
{ref}
{transistor.level_includes(['flash1', 'flash2'])}
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
vmode mode 0 {vdd if mode else 0}
vckb ckb 0 0

* input driver with the searched offset
ecm cm 0 vcm 0 1
vofs srcp cm dc 0
eofs srcn cm srcp cm -1
rsp srcp inp {transistor.SOURCE_OHMS}
rsn srcn inn {transistor.SOURCE_OHMS}

* held decisions
{bits1}
{bits2}

xbias vdd 0 mode ib_ota ib_gm ib_cmp bias
xiref vdd 0 ib_cmp iref1 iref3 rg rg_b iref_p
xvcm vdd 0 vcm vcmo1 vcmo2 vcm
xota vdd 0 vgp vgn oa_p oa_n vcmo1 ib_ota mode ocm_p ocm_n ota_p_n
xfilter vdd 0 inp inn vgp vgn v1p v1n vsp vsn 0 0 vdd mode s1_filter
xdac1 vdd 0 vgp vgn d0 d1 d2 db0 db1 db2 iref1 dac1
xdac2 vdd 0 vsp vsn d0 d1 d2 db0 db1 db2 mode dac2
xflash1 vdd 0 vsp vsn ckb ib_cmp q10 q11 q12 qb10 qb11 qb12 flash1
xgm vdd 0 v1p v1n v2p v2n xp xn vcmo2 ib_gm mode gcm_p gcm_n gm2_p_n
xdac3 vdd xp xn {e} {eb} iref3 dac3
xcdac3 vdd 0 v2p v2n {e} {eb} mode cdac3
xflash2 vdd 0 v2p v2n ckb ib_cmp {' '.join(f'q2{i}' for i in range(7))} {' '.join(f'qb2{i}' for i in range(7))} flash2

* loop probes, all at 0 V and 0 A until injected
{chr(10).join(probes)}

.control
* find the offset that centres V2 by ever finer DC sweeps
dc vofs -{OFFSET_LIMIT} {OFFSET_LIMIT} {COARSE_STEP}
let v2d = v(v2p)-v(v2n)
meas dc found when v2d=0
{refinements()}
set offset = "$&found"
alter vofs dc = $offset
op
echo "offset_v = $offset"
let v2p_off = v(v2p)-(v(v2p)+v(v2n))/2
let v2n_off = v(v2n)-(v(v2p)+v(v2n))/2
let v2cm_err = (v(v2p)+v(v2n))/2-v(vcmo2)
let v1d = v(v1p)-v(v1n)
let v1cm = (v(v1p)+v(v1n))/2
echo "v2p_from_cm_v = $&v2p_off"
echo "v2_cm_error_v = $&v2cm_err"
echo "v2n_from_cm_v = $&v2n_off"
echo "v1_differential_v = $&v1d"
echo "v1_common_mode_v = $&v1cm"
echo "vg_common_mode_v = $&v(vgp)"
{operating_prints(text)}
if abs(v2p_off) > {V2_WINDOW} | abs(v2n_off) > {V2_WINDOW} | abs(v1d) > 0.4
  echo "search_failed = 1"
  quit
end
{''.join(analyses)}
.endc
.end
"""


def complex_columns(path):
    data = np.loadtxt(path, ndmin=2)
    frequency = data[:, 0]
    values = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(data.shape[1] // 3)]
    return frequency, values


def phase_margin(folder, name):
    """Middlebrook's double injection: T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    drivers, loads, sign = LOOPS[name]
    tag = name.split("_")[1]
    frequency, voltages = complex_columns(folder / f"{tag}_v.txt")
    _, currents = complex_columns(folder / f"{tag}_i.txt")
    if sign is None:
        driver, load, current = voltages[0], voltages[1], currents[0]
    else:
        driver = voltages[0] + sign * voltages[1]
        load = voltages[2] + sign * voltages[3]
        current = (currents[0] + sign * currents[1]) / 2
    tv = -driver / load
    ti = current / (1 - current)
    loop = (tv * ti - 1) / (tv + ti + 2)
    magnitude = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))

    # last downward crossing of 0 dB
    crossings = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if crossings.size == 0:
        raise RuntimeError(f"{name}: loop gain never falls through 0 dB")
    k = crossings[-1]
    share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
    unity = frequency[k] * (frequency[k + 1] / frequency[k]) ** share
    at_unity = phase[k] + share * (phase[k + 1] - phase[k])
    margin = 180 + at_unity
    return (margin + 180) % 360 - 180, unity, magnitude[0]


def main():
    corner = transistor.bench_corner()
    header, netlist, folder, vdd, mode = (corner.header, corner.netlist, corner.folder,
                                          corner.vdd, corner.mode)
    say(f"corner {corner.name}, mode {mode}")
    path = folder / "stability.cir"
    path.write_text(deck(header, netlist, vdd, mode))
    run = transistor.run_ngspice(path, folder)
    log = run["log"].read_text()
    figures = dict(re.findall(r"^(\w+) = (\S+)$", log, re.MULTILINE))
    if "search_failed" in figures or "offset_v" not in figures:
        raise RuntimeError(f"operating-point search did not converge (see {run['log']})")
    for name, value in figures.items():
        print(f"{name} = {value}")
    for name in LOOPS:
        margin, unity, low = phase_margin(folder, name)
        print(f"{name} = {margin:.2f}")
        print(f"{name.replace('_deg', '_unity_mhz')} = {unity / 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
