# Block simulations for the model

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import transistor
from .probe import cell_lines, fell_back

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
xbias vdd 0 mode ib_ota ib_gm ib_cmp ib_ref bias
xiref vdd 0 ib_ref iref1 iref3 iref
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
xgm vdd 0 v1p v1n v2p v2n xp xn vcmo2 ib_gm mode iref3 gm2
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


def run_block(folder, name, text, true_operating_point=False):
    """Write a block deck into its folder and run it; optionally refuse a transient operating point.

    Plain Newton followed by gmin stepping has failed on the stage-1 block
    with a strong DAC1 unit at ss_cold, where gmin stepping alone converged,
    so a deck that needs a true operating point gets that second try.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.cir"
    title, rest = text.split("\n", 1)
    for options in ("", ".options noopiter\n"):
        deck.write_text(f"{title}\n{options}{rest}")
        run = transistor.run_ngspice(deck, folder)
        if not true_operating_point or not fell_back(run["log"].read_text()):
            return run
    raise RuntimeError(f"no DC operating point in {run['log']}")


def node_capacitances(header, netlist, vdd, mode, folder):
    """Capacitance per side at VS (flash 1) and at V2 (Gm2, its C2 bank and flash 2)."""
    run = run_block(folder, "nodes", node_deck(header, netlist, vdd, mode))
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


def wiring_capacitances(netlist, cell, nets):
    """Sum of the plain capacitors on each net of a level, read in one pass: extracted wiring, or none in a schematic."""
    totals = {net.lower(): 0.0 for net in nets}
    for line in cell_lines(transistor.level_text(netlist, cell), cell)[1:-1]:
        tokens = line.split()
        if tokens and tokens[0][0] in "cC":
            for node in {t.lower() for t in tokens[1:3]} & totals.keys():
                totals[node] += spice_number(tokens[3])
    return [totals[net.lower()] for net in nets]


def wiring_capacitance(netlist, cell, net):
    """Sum of the plain capacitors on one net of a level: extracted wiring, or none in a schematic."""
    return wiring_capacitances(netlist, cell, [net])[0]


AC_SWEEP = "dec 10 10k 2g"
SERVO_SIEMENS = 1e-3


def held_code_sources(prefix, bits, count, vdd):
    """Thermometer bits and their complements held at a count."""
    return "\n".join(f"v{prefix}{i} {prefix}{i} 0 {vdd if i < count else 0}\n"
                     f"v{prefix}b{i} {prefix}b{i} 0 {0 if i < count else vdd}"
                     for i in range(bits))


def code_pins(prefix, bits):
    return " ".join(f"{prefix}{i}" for i in range(bits)) + " " + " ".join(f"{prefix}b{i}" for i in range(bits))


def unit_steps_control(servo, name, prefix, bits, count, vdd):
    """Servo reading at the held count, then with each held bit flipped alone."""
    def read(tag):
        return f"op\nlet servo = {servo}\necho \"{name}_{tag} = $&servo\""

    def drive(bit, on):
        return f"alter v{prefix}{bit} dc={vdd if on else 0}\nalter v{prefix}b{bit} dc={0 if on else vdd}"

    lines = [read("held")]
    for bit in range(bits):
        held = bit < count
        lines += [drive(bit, not held), read(bit), drive(bit, held)]
    return "\n".join(lines)


def bias_lines(vdd, mode):
    return f"""vdd vdd 0 {vdd}
vmode mode 0 {vdd if mode else 0}
vckb ckb 0 0
xbias vdd 0 mode ib_ota ib_gm ib_cmp ib_ref bias
xiref vdd 0 ib_ref iref1 iref3 iref
xvcm vdd 0 vcm vcmo1 vcmo2 vcm"""


def stage1_control(vdd):
    return f"""{unit_steps_control('v(slow)', 'unit1', 'd', 3, 2, vdd)}
ac {AC_SWEEP}
wrdata stage1_vg.txt v(vgp)-v(vgn)
wrdata stage1_v1.txt v(v1p)-v(v1n)"""


# KLU breaks .noise, so the noise deck asks for the Sparse solver.
NOISE_SWEEP = "dec 20 100k 100meg"
NOISE_CONTROL = f"""op
noise v(v1p,v1n) iinjp {NOISE_SWEEP}
setplot noise1
wrdata stage1_noise.txt onoise_spectrum"""


def stage1_deck(header, netlist, vdd, mode, trim_code, control=None, options=""):
    """Stage 1 held at a DAC code, V1 centred by a DC servo, current injected at VG."""
    return f"""* stage-1 block: OTA gain with the real load, DAC1 unit currents, noise
.include {Path(header).resolve()}
.include {Path(netlist).resolve()}
{transistor.level_includes(['flash1'])}
{options}

{bias_lines(vdd, mode)}
{transistor.trim_sources(vdd, trim_code)}

* inputs at the VCM pin through the source resistance
ecm cm 0 vcm 0 1
rsp cm inp {transistor.SOURCE_OHMS}
rsn cm inn {transistor.SOURCE_OHMS}

* filter, OTA, DAC1 and DAC2 at count 2, flash 1 on VS
{held_code_sources('d', 3, 2, vdd)}
xfilter vdd 0 inp inn vgp vgn v1p v1n vsp vsn trim0 trim1 trim2 mode s1_filter
xota vdd 0 vgp vgn v1p v1n v1p v1n vcmo1 ib_ota mode ota
xdac1 vdd 0 vgp vgn d0 d1 d2 db0 db1 db2 iref1 dac1
xdac2 vdd 0 vsp vsn d0 d1 d2 db0 db1 db2 mode dac2
xflash1 vdd 0 vsp vsn ckb ib_cmp q0 q1 q2 qb0 qb1 qb2 flash1

* Gm2 and DAC3 as the V1 load, V2 held differentially at DC
{held_code_sources('h', 7, 4, vdd)}
xgm vdd 0 v1p v1n v2p v2n xp xn vcmo2 ib_gm mode iref3 gm2
xdac3 vdd xp xn {code_pins('h', 7)} iref3 dac3
lv2 v2p v2n 1e12

* V1 servo: a 1 MF low-pass opens it for every AC analysis
eservo sense 0 v1p v1n 1
rservo sense slow 1
cservo slow 0 1e6
gservop vgp 0 slow 0 {SERVO_SIEMENS}
gservon 0 vgn slow 0 {SERVO_SIEMENS}

* injection at VG
iinjp 0 vgp dc 0 ac 0.5
iinjn 0 vgn dc 0 ac -0.5

.control
{control or stage1_control(vdd)}
.endc
.end
"""


GM2_SWEEP_V = 0.8
GM2_FIT_V = 0.6
GM2_SWEEP_STEP = 0.005


def stage2_cells():
    """Gm2 with DAC3 held at count 4, CDAC3 and flash 2, from V1 to V2."""
    flash_outputs = " ".join(f"a{i}" for i in range(7)) + " " + " ".join(f"b{i}" for i in range(7))
    return (f"xgm vdd 0 v1p v1n v2p v2n xp xn vcmo2 ib_gm mode iref3 gm2\n"
            f"xdac3 vdd xp xn {code_pins('h', 7)} iref3 dac3\n"
            f"xcdac3 vdd 0 v2p v2n {code_pins('h', 7)} mode cdac3\n"
            f"xflash2 vdd 0 v2p v2n ckb ib_cmp {flash_outputs} flash2")


def stage2_deck(header, netlist, vdd, mode):
    """Gm2, DAC3, CDAC3 and flash 2 with V1 at its level and V2 held at DC by an inductor."""
    return f"""* stage-2 block: Gm2, V2 output conductance, DAC3 unit current
.include {Path(header).resolve()}
.include {Path(netlist).resolve()}
{transistor.level_includes(['flash2'])}

{bias_lines(vdd, mode)}

vdiff vdiff 0 dc 0 ac 1
e1p v1p vcmo1 vdiff 0 0.5
e1n v1n vcmo1 vdiff 0 -0.5
{held_code_sources('h', 7, 4, vdd)}
{stage2_cells()}

* V2 shorted differentially at DC, open in every AC analysis
lservo v2p servo 1e12
vservo servo v2n 0
i2p 0 v2p dc 0 ac 0
i2n 0 v2n dc 0 ac 0

.control
{unit_steps_control('i(vservo)', 'unit3', 'h', 7, 4, vdd)}
ac {AC_SWEEP}
wrdata stage2_drive.txt v(v2p)-v(v2n)
alter @vdiff[acmag]=0
alter @i2p[acmag]=0.5
alter @i2n[acmag]=-0.5
ac {AC_SWEEP}
wrdata stage2_inject.txt v(v2p)-v(v2n)
.endc
.end
"""


def read_ac(path):
    """Frequency and complex value of a one-vector wrdata file of an AC analysis."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 3 or data.shape[0] < 10:
        raise ValueError(f"{path} holds no AC sweep")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def unit_currents(log, name, bits, scale):
    """Current of each unit: its step from the held reading, times scale."""
    text = Path(log).read_text()
    values = {}
    for tag in ["held"] + [str(bit) for bit in range(bits)]:
        match = re.search(rf"^{name}_{tag} = (\S+)$", text, re.MULTILINE)
        if not match:
            raise RuntimeError(f"no {name}_{tag} in {log}")
        value = float(match.group(1))
        if not np.isfinite(value):
            raise RuntimeError(f"{name}_{tag} is not finite in {log}")
        values[tag] = value
    return np.array([abs(values[str(bit)] - values["held"]) * scale for bit in range(bits)])


# b1 and b2 times the band's top radian frequency (and its square) must
# exceed this, far above the rounding noise of a fit in which they vanish
POLE_FLOOR = 1e-6


@dataclass(frozen=True)
class OtaFit:
    """Open-loop gain of the OTA with V1's real load."""

    frequency: np.ndarray
    gain: np.ndarray

    @property
    def dc_gain(self):
        return float(abs(self.gain[0]))

    @property
    def unity_hz(self):
        """First crossing of |A| = 1, interpolated in log-log."""
        magnitude = np.abs(self.gain)
        below = np.nonzero(magnitude < 1.0)[0]
        if below.size == 0 or below[0] == 0:
            raise ValueError("the OTA gain does not cross unity inside the sweep")
        k = below[0]
        x = np.log10(self.frequency[k - 1:k + 1])
        y = np.log10(magnitude[k - 1:k + 1])
        return float(10 ** (x[0] - y[0] * (x[1] - x[0]) / (y[1] - y[0])))

    def second_order(self, top_hz, iterations=20):
        """A0, c1, b1 and b2 of (A0 + c1 s) / (1 + b1 s + b2 s^2), fitted up to top_hz.

        The fit is linear in the coefficients and is repeated with the last
        denominator as a weight, so that it holds the relative error flat
        from DC to top_hz.
        """
        keep = self.frequency <= top_hz
        scale = 2 * np.pi * top_hz
        s = 2j * np.pi * self.frequency[keep] / scale
        gain = self.gain[keep]
        columns = np.column_stack([np.ones_like(s), s, -s * gain, -s * s * gain])
        x = np.zeros(4)
        for _ in range(iterations):
            weight = 1.0 / np.abs(gain) / np.abs(1 + x[2] * s + x[3] * s * s)
            matrix = columns * weight[:, None]
            target = gain * weight
            x, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                    np.concatenate([target.real, target.imag]), rcond=None)

        # judge the fit by its poles and its roll-off, never by the sign of
        # a coefficient that may be rounding noise of the least-squares kernel
        if not x[0] > 0 or not x[2] > POLE_FLOOR or not x[3] > POLE_FLOOR:
            raise ValueError("the OTA gain has no two-pole fit with positive DC gain inside the band")
        if abs((x[0] + x[1] * 1j) / (1 + x[2] * 1j - x[3])) >= x[0]:
            raise ValueError("the fitted OTA gain does not fall from DC to the top of the band")
        dc, c1, b1, b2 = x[0], x[1] / scale, x[2] / scale, x[3] / scale ** 2
        return float(dc), float(c1), float(b1), float(b2)


def vg_admittance(frequency, vg, v1, params):
    """Conductance and capacitance at VG beyond C_int and the input branches."""
    s = 2j * np.pi * frequency
    total = (1.0 - s * params.c_int * (vg + v1)) / vg
    inputs = 1.0 / params.r_direct + 1.0 / (params.r_cross + 1.0 / (s * params.c_cross))
    rest = total - inputs
    return rest.real, rest.imag / (2 * np.pi * frequency)


OTA_FIT_TOP_HZ = 100e6
VG_READ_HZ = 10e6


def stage1_block(params, header, netlist, vdd, mode, folder):
    """OTA gain and bandwidth with the real load, VG load and DAC1 unit current."""
    folder = Path(folder)
    run = run_block(folder, "stage1", stage1_deck(header, netlist, vdd, mode, params.trim_code),
                    true_operating_point=True)
    units1 = unit_currents(run["log"], "unit1", 3, SERVO_SIEMENS)
    frequency, vg = read_ac(folder / "stage1_vg.txt")
    _, v1 = read_ac(folder / "stage1_v1.txt")
    ota = OtaFit(frequency, v1 / vg)
    index = int(np.argmin(np.abs(frequency - VG_READ_HZ)))
    conductance, capacitance = vg_admittance(frequency[index], vg[index], v1[index], params)
    return ota, units1, conductance, capacitance


def stage2_block(header, netlist, vdd, mode, folder):
    """Gm2, output conductance and capacitance per side at V2, and the DAC3 unit current."""
    folder = Path(folder)
    run = run_block(folder, "stage2", stage2_deck(header, netlist, vdd, mode),
                    true_operating_point=True)
    units3 = unit_currents(run["log"], "unit3", 7, 1.0)
    frequency, drive = read_ac(folder / "stage2_drive.txt")
    _, inject = read_ac(folder / "stage2_inject.txt")
    admittance = 1.0 / inject
    gm = drive * admittance
    index = int(np.argmin(np.abs(frequency - VG_READ_HZ / 10)))
    return {"gm2": float(gm[index].real), "g_v2": float(admittance[index].real),
            "c_v2_total": float(admittance[index].imag / (2 * np.pi * frequency[index])),
            "dac3_units": units3, "gm2_frequency": frequency, "gm2_response": gm}


def core_wiring(netlist, nets):
    """Mean extracted wiring capacitance of the drawn core's nets, zero for its schematic."""
    return sum(wiring_capacitances(netlist, "s1_core", nets)) / len(nets)


def measured_parameters(params, header, netlist, vdd, mode, folder):
    """Loop parameters with the comparator and Gm2 loads of this corner and the core's wiring.

    Every capacitor that touches a net counts as a load to ground, coupling
    to other signal nets included.
    """
    flash1, v2_node = node_capacitances(header, netlist, vdd, mode, folder)
    return params.with_values(c_vs=flash1 + core_wiring(netlist, ["VSP"]),
                              c_v2=v2_node - params.c2,
                              c_ff=params.c_ff + core_wiring(netlist, ["xfilter_ffp", "xfilter_ffn"]),
                              c_cross_node=core_wiring(netlist, ["xfilter_app", "xfilter_apn"]))


def loop_parameters(params, header, netlist, vdd, mode, folder, report=None):
    """Loop parameters with the loads, amplifiers and DAC units of this corner."""
    say = report or (lambda text: None)
    params = measured_parameters(params, header, netlist, vdd, mode, folder)

    # stage 2
    stage2 = stage2_block(header, netlist, vdd, mode, folder)
    units3 = stage2["dac3_units"]
    say(f"stage 2: Gm2 {stage2['gm2'] * 1e6:.2f} uS, V2 output conductance "
        f"{stage2['g_v2'] * 1e6:.3f} uS, DAC3 units {np.round(units3 * 1e6, 3).tolist()} uA")

    # stage 1
    ota, units1, g_vg, c_vg = stage1_block(params, header, netlist, vdd, mode, folder)
    gain, c1, b1, b2 = ota.second_order(OTA_FIT_TOP_HZ)
    poles = np.abs(np.roots([b2, b1, 1.0])) / (2 * np.pi)
    say(f"stage 1: OTA {20 * np.log10(ota.dc_gain):.1f} dB, unity {ota.unity_hz / 1e6:.0f} MHz, "
        f"fit {20 * np.log10(gain):.1f} dB with poles at {poles.min() / 1e6:.2f} and "
        f"{poles.max() / 1e6:.0f} MHz and a zero at {-gain / c1 / (2 * np.pi) / 1e6:.0f} MHz")
    say(f"stage 1: VG load {c_vg * 1e15:.0f} fF and {g_vg * 1e6:.2f} uS, "
        f"DAC1 units {np.round(units1 * 1e6, 3).tolist()} uA")
    params = params.with_values(gm2=stage2["gm2"], g_v2=stage2["g_v2"],
                                i_unit3=float(units3.mean()),
                                dac3_mismatch=tuple(units3 / units3.mean() - 1),
                                i_unit1=float(units1.mean()),
                                dac1_mismatch=tuple(units1 / units1.mean() - 1),
                                ota_gain=gain, ota_second_order=(c1, b1, b2),
                                c_vg=max(c_vg, 0.0) + core_wiring(netlist, ["VGP", "VGN"]),
                                g_vg=max(g_vg, 0.0))
    return params, ota


NULL_GAIN = 1000


def gm2_sweep_deck(header, netlist, vdd, mode):
    """Gm2 with DAC3, CDAC3 and flash 2, V1 swept, V2 shorted with its current returned."""
    return f"""* Gm2 over V1's swing
.include {Path(header).resolve()}
.include {Path(netlist).resolve()}
{transistor.level_includes(['flash2'])}

{bias_lines(vdd, mode)}

vdiff vdiff 0 dc 0
e1p v1p vcmo1 vdiff 0 0.5
e1n v1n vcmo1 vdiff 0 -0.5
{held_code_sources('h', 7, 4, vdd)}
{stage2_cells()}

* V2 shorted; the short's current goes back into the fold nodes, as DAC3
* returns it in the loop, so the cascodes keep their steady current
vshort v2p v2n dc 0
vnull vnull 0 dc {vdd}
fnullp vnull xp vshort {-NULL_GAIN}
fnulln vnull xn vshort {NULL_GAIN}

.control
dc vdiff {-GM2_SWEEP_V} {GM2_SWEEP_V} {GM2_SWEEP_STEP}
wrdata gm2_sweep.txt i(vshort)
.endc
.end
"""


def gm2_sweep(header, netlist, vdd, mode, folder):
    folder = Path(folder)
    run_block(folder, "gm2_sweep", gm2_sweep_deck(header, netlist, vdd, mode),
              true_operating_point=True)
    return folder / "gm2_sweep.txt"


def gm2_excess(sweep_path, gm2, degree=5, span=GM2_FIT_V, scale=2 * (1 + NULL_GAIN)):
    """Gm2's excess current over gm2 V1 and its linear range, from a DC sweep of V1.

    The sweep holds the current in the V2 short, the differential output
    current over scale. Returns the excess polynomial (highest power first,
    zero linear and constant terms), the small-signal slope and the widest
    V1 (both signs) with the chord within 2 % of that slope, or the sweep's
    end if the chord never leaves 2 %.
    """
    data = np.loadtxt(sweep_path)
    if data.ndim != 2 or data.shape[1] < 2 or data.shape[0] < 21:
        raise ValueError(f"{sweep_path} holds no DC sweep")
    v1, current = data[:, 0], scale * data[:, 1]
    if not np.all(np.isfinite(current)):
        raise ValueError(f"{sweep_path} holds non-finite currents")

    # orient the current so that its slope has gm2's sign
    centre = int(np.argmin(np.abs(v1)))
    slope = (current[centre + 1] - current[centre - 1]) / (v1[centre + 1] - v1[centre - 1])
    if slope * gm2 < 0:
        current, slope = -current, -slope
    if not 0.8 < slope / gm2 < 1.25:
        raise ValueError(f"DC slope {slope * 1e6:.1f} uS disagrees with Gm2 {gm2 * 1e6:.1f} uS")

    # chord against the small-signal slope
    offset = v1 - v1[centre]
    error = np.zeros_like(v1)
    away = offset != 0
    error[away] = np.abs((current[away] - current[centre]) / offset[away] / slope - 1)
    outside = np.abs(v1 - v1[centre])[error > 0.02]
    linear_range = float(outside.min()) if outside.size else float(np.abs(v1).max())

    # excess current over the swept range
    keep = np.abs(v1) <= span
    coefficients = np.polyfit(v1[keep], current[keep] - current[centre] - slope * v1[keep], degree)
    coefficients[-2:] = 0.0
    return tuple(coefficients), slope, linear_range


def flash_deck(header, netlist, vdd, mode):
    """Both flashes with the clock held in reset, each input swept across its thresholds."""
    taps1 = " ".join(f"v(xflash1.xcomp{k}.pp)-v(xflash1.xcomp{k}.pn)" for k in range(3))
    taps2 = " ".join(f"v(xflash2.xcomp{k}.pp)-v(xflash2.xcomp{k}.pn)" for k in range(7))
    return f"""* flash thresholds with the sample's comparators
.include {Path(header).resolve()}
.include {Path(netlist).resolve()}
{transistor.level_includes(['flash1', 'flash2'])}

{bias_lines(vdd, mode)}

* flash 1 at the VS level, flash 2 at the V2 level
vcs cs 0 {0.55 * vdd}
vd1 vd1 0 dc 0
e1p vsp cs vd1 0 0.5
e1n vsn cs vd1 0 -0.5
xflash1 vdd 0 vsp vsn ckb ib_cmp q0 q1 q2 qb0 qb1 qb2 flash1
vd2 vd2 0 dc 0
e2p v2p vcmo2 vd2 0 0.5
e2n v2n vcmo2 vd2 0 -0.5
xflash2 vdd 0 v2p v2n ckb ib_cmp {' '.join(f'a{i}' for i in range(7))} {' '.join(f'b{i}' for i in range(7))} flash2

.control
dc vd1 {-FLASH1_SPAN * vdd:.4f} {FLASH1_SPAN * vdd:.4f} {FLASH_STEP}
wrdata flash1_sweep.txt {taps1}
dc vd2 {-FLASH2_SPAN * vdd:.4f} {FLASH2_SPAN * vdd:.4f} {FLASH_STEP}
wrdata flash2_sweep.txt {taps2}
.endc
.end
"""


FLASH1_SPAN = 0.22
FLASH2_SPAN = 0.33
FLASH_STEP = 1e-3


def trip_points(sweep_path, comparators):
    """Input where each preamplifier's output difference crosses zero, in ascending order."""
    data = np.loadtxt(sweep_path)
    if data.ndim != 2 or data.shape[1] != 2 * comparators or data.shape[0] < 21:
        raise ValueError(f"{sweep_path} does not hold {comparators} swept outputs")
    trips = []
    for k in range(comparators):
        x, y = data[:, 2 * k], data[:, 2 * k + 1]
        if not np.all(np.isfinite(y)):
            raise ValueError(f"{sweep_path} holds non-finite values for comparator {k}")
        above = y > 0
        crossing = np.nonzero(above[1:] != above[:-1])[0]
        if crossing.size != 1:
            raise ValueError(f"comparator {k} crosses zero {crossing.size} times in {sweep_path}")
        i = crossing[0]
        trips.append(float(x[i] - y[i] * (x[i + 1] - x[i]) / (y[i + 1] - y[i])))
    return np.sort(np.array(trips))


def flash_offsets(params, header, netlist, vdd, mode, folder):
    """Threshold errors of both flashes against the model's nominal thresholds.

    The preamplifier and its threshold pair set the trip point at DC. The
    StrongARM's own offset, divided by the preamplifier's gain, is not in it.
    """
    folder = Path(folder)
    run_block(folder, "flash", flash_deck(header, netlist, vdd, mode), true_operating_point=True)
    trips1 = trip_points(folder / "flash1_sweep.txt", 3)
    trips2 = trip_points(folder / "flash2_sweep.txt", 7)
    nominal1 = np.array([-1, 0, 1]) * params.th1
    nominal2 = np.arange(-3, 4) * params.th2
    return trips1 - nominal1, trips2 - nominal2


BOLTZMANN = 1.380649e-23


def resistor_noise_deck(header):
    """One rppd resistor fed a DC current, its noise read at 1 to 3 MHz."""
    return f"""* rppd noise check
.include {Path(header).resolve()}
.options sparse
iin 0 a dc 1u ac 1
xr a 0 0 rppd w=0.5e-6 l=20e-6 m=1 b=0
.control
op
let ohms = v(a)/1e-6
echo "resistor_ohms = $&ohms"
noise v(a) iin lin 3 1meg 3meg
setplot noise1
let density = mean(onoise_spectrum)
echo "resistor_density = $&density"
.endc
.end
"""


def header_temperature(header):
    match = re.search(r"^\.temp\s+(\S+)", Path(header).read_text(), re.MULTILINE)
    if not match:
        raise ValueError(f"{header} sets no .temp")
    return float(match.group(1))


def resistor_noise_ratio(header, folder):
    """Noise power of one rppd over 4kTR: 1 when the kit's resistor makes thermal noise."""
    run = run_block(folder, "resistor_noise", resistor_noise_deck(header))
    found = dict(re.findall(r"^(resistor_\w+) = (\S+)$", run["log"].read_text(), re.MULTILINE))
    if set(found) != {"resistor_ohms", "resistor_density"}:
        raise RuntimeError(f"no resistor noise figures in {run['log']}")
    ohms, density = float(found["resistor_ohms"]), float(found["resistor_density"])
    kelvin = header_temperature(header) + 273.15
    return density ** 2 / (4 * BOLTZMANN * kelvin * ohms)


def band_noise_density(frequency, output_noise, transfer_frequency, transfer, band_hz):
    """Mean equivalent VG current density (A^2/Hz) over bins 2 to 12 of the band.

    output_noise is V1's noise in V/sqrt(Hz), transfer V1 per differential
    ampere injected at VG.
    """
    magnitude = np.exp(np.interp(np.log(frequency), np.log(transfer_frequency),
                                 np.log(np.abs(transfer))))
    density = (output_noise / magnitude) ** 2
    grid = np.linspace(band_hz * 2 / 12, band_hz, 64)
    if grid[0] < frequency[0] or grid[-1] > frequency[-1]:
        raise ValueError("the noise sweep does not cover the band")
    return float(np.mean(np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))))


def stage1_noise(params, header, netlist, vdd, mode, folder, band_hz):
    """Equivalent differential noise current at VG from .noise of the stage-1 block.

    The stage-1 block deck must have run in the same folder, for V1's
    response to a current at VG.
    """
    folder = Path(folder)
    deck = stage1_deck(header, netlist, vdd, mode, params.trim_code, control=NOISE_CONTROL,
                       options=".options sparse")
    run_block(folder, "stage1_noise", deck, true_operating_point=True)
    data = np.loadtxt(folder / "stage1_noise.txt")
    if data.ndim != 2 or data.shape[0] < 10:
        raise ValueError(f"{folder / 'stage1_noise.txt'} holds no noise sweep")
    transfer_frequency, v1 = read_ac(folder / "stage1_v1.txt")
    return band_noise_density(data[:, 0], data[:, 1], transfer_frequency, v1, band_hz)

