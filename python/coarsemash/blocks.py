# Block simulations for the model

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import transistor
from .probe import fell_back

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


def run_block(folder, name, text, true_operating_point=False):
    """Write a block deck into its folder and run it; optionally refuse a transient operating point."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.cir"
    deck.write_text(text)
    run = transistor.run_ngspice(deck, folder)
    if true_operating_point and fell_back(run["log"].read_text()):
        raise RuntimeError(f"no DC operating point in {run['log']}")
    return run


def node_capacitances(header, netlist, vdd, mode, folder):
    """Capacitance per side at VS (flash 1) and at V2 (Gm2, its C2 bank and flash 2)."""
    run = run_block(folder, "nodes", node_deck(header, netlist, vdd, mode))
    found = dict(re.findall(r"^(node_\w+) = (\S+)$", run["log"].read_text(), re.MULTILINE))
    missing = [name for name in ("node_vs_f", "node_v2_f") if name not in found]
    if missing:
        raise RuntimeError(f"no {', '.join(missing)} in {run['log']}")
    return float(found["node_vs_f"]), float(found["node_v2_f"])


AC_SWEEP = "dec 10 10k 2g"
SERVO_SIEMENS = 1e-3


def held_code_sources(prefix, bits, count, vdd):
    """Thermometer bits and their complements held at a count."""
    return "\n".join(f"v{prefix}{i} {prefix}{i} 0 {vdd if i < count else 0}\n"
                     f"v{prefix}b{i} {prefix}b{i} 0 {0 if i < count else vdd}"
                     for i in range(bits))


def code_pins(prefix, bits):
    return " ".join(f"{prefix}{i}" for i in range(bits)) + " " + " ".join(f"{prefix}b{i}" for i in range(bits))


def unit_step_control(servo, name, prefix, bit, vdd):
    """Servo reading at the held code and with one held bit turned off, then restored."""
    def read(tag):
        return f"op\nlet servo = {servo}\necho \"{name}_{tag} = $&servo\""
    return (f"{read('first')}\nalter v{prefix}{bit} dc=0\nalter v{prefix}b{bit} dc={vdd}\n"
            f"{read('second')}\nalter v{prefix}{bit} dc={vdd}\nalter v{prefix}b{bit} dc=0")


def bias_lines(vdd, mode):
    return f"""vdd vdd 0 {vdd}
vmode mode 0 {vdd if mode else 0}
vckb ckb 0 0
xbias vdd 0 mode ib_ota ib_gm ib_cmp bias
xiref vdd 0 ib_cmp iref1 iref3 iref
xvcm vdd 0 vcm vcmo1 vcmo2 vcm"""


def stage1_deck(header, netlist, vdd, mode, trim_code):
    """Stage 1 held at a DAC code, V1 centred by a DC servo, current injected at VG."""
    return f"""* stage-1 block: OTA gain with the real load, DAC1 unit current
.include {Path(header).resolve()}
.include {Path(netlist).resolve()}
{transistor.level_includes(['flash1'])}

{bias_lines(vdd, mode)}
{transistor.trim_sources(vdd, trim_code)}

* inputs at the VCM pin through the source resistance
ecm cm 0 vcm 0 1
rsp cm inp {transistor.SOURCE_OHMS}
rsn cm inn {transistor.SOURCE_OHMS}

* filter, OTA, DAC1 and DAC2 at count 2, flash 1 on VS
{held_code_sources('d', 3, 2, vdd)}
xfilter vdd 0 inp inn vgp vgn v1p v1n vsp vsn trim0 trim1 trim2 mode s1_filter
xota vdd 0 vgp vgn v1p v1n vcmo1 ib_ota mode ota
xdac1 vdd 0 vgp vgn d0 d1 d2 db0 db1 db2 iref1 dac1
xdac2 vdd 0 vsp vsn d0 d1 d2 db0 db1 db2 mode dac2
xflash1 vdd 0 vsp vsn ckb ib_cmp q0 q1 q2 qb0 qb1 qb2 flash1

* Gm2 and DAC3 as the V1 load, V2 held differentially at DC
{held_code_sources('h', 7, 4, vdd)}
xgm vdd 0 v1p v1n v2p v2n xp xn vcmo2 ib_gm mode gm2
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
{unit_step_control('v(slow)', 'unit1', 'd', 1, vdd)}
ac {AC_SWEEP}
wrdata stage1_vg.txt v(vgp)-v(vgn)
wrdata stage1_v1.txt v(v1p)-v(v1n)
.endc
.end
"""


def stage2_deck(header, netlist, vdd, mode):
    """Gm2, DAC3, CDAC3 and flash 2 with V1 at its level and V2 held at DC by an inductor."""
    return f"""* stage-2 block: Gm2, V2 output conductance, DAC3 unit current
.include {Path(header).resolve()}
.include {Path(netlist).resolve()}
{transistor.level_includes(['flash2'])}

{bias_lines(vdd, mode)}

v1p v1p vcmo1 dc 0 ac 0.5
v1n v1n vcmo1 dc 0 ac -0.5
{held_code_sources('h', 7, 4, vdd)}
xgm vdd 0 v1p v1n v2p v2n xp xn vcmo2 ib_gm mode gm2
xdac3 vdd xp xn {code_pins('h', 7)} iref3 dac3
xcdac3 vdd 0 v2p v2n {code_pins('h', 7)} mode cdac3
xflash2 vdd 0 v2p v2n ckb ib_cmp {' '.join(f'a{i}' for i in range(7))} {' '.join(f'b{i}' for i in range(7))} flash2

* V2 shorted differentially at DC, open in every AC analysis
lservo v2p servo 1e12
vservo servo v2n 0
i2p 0 v2p dc 0 ac 0
i2n 0 v2n dc 0 ac 0

.control
{unit_step_control('i(vservo)', 'unit3', 'h', 3, vdd)}
ac {AC_SWEEP}
wrdata stage2_drive.txt v(v2p)-v(v2n)
alter @v1p[acmag]=0
alter @v1n[acmag]=0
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


def echoed(log, name):
    """The first and second value that a deck echoed as NAME_first and NAME_second."""
    text = Path(log).read_text()
    values = []
    for part in ("first", "second"):
        match = re.search(rf"^{name}_{part} = (\S+)$", text, re.MULTILINE)
        if not match:
            raise RuntimeError(f"no {name}_{part} in {log}")
        value = float(match.group(1))
        if not np.isfinite(value):
            raise RuntimeError(f"{name}_{part} is not finite in {log}")
        values.append(value)
    return values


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

    def single_pole(self, top_hz):
        """A0 and pole (rad/s) of A0 / (1 + s / pole), fitted to 1/A up to top_hz."""
        keep = self.frequency <= top_hz
        inverse = 1.0 / self.gain[keep]
        omega = 2 * np.pi * self.frequency[keep]
        dc_inverse = float(np.mean(inverse.real[: max(3, keep.sum() // 4)]))
        slope, *_ = np.linalg.lstsq(omega[:, None], inverse.imag, rcond=None)
        if dc_inverse <= 0 or slope[0] <= 0:
            raise ValueError("OTA gain is not a low-pass with positive DC gain")
        gain = 1.0 / dc_inverse
        return gain, 1.0 / (slope[0] * gain)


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
        dc, c1, b1, b2 = x[0], x[1] / scale, x[2] / scale, x[3] / scale ** 2
        if dc <= 0 or b1 <= 0 or b2 <= 0:
            raise ValueError("the OTA gain has no stable second-order fit with positive DC gain")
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
    two, one = echoed(run["log"], "unit1")
    unit1 = abs(two - one) * SERVO_SIEMENS
    frequency, vg = read_ac(folder / "stage1_vg.txt")
    _, v1 = read_ac(folder / "stage1_v1.txt")
    ota = OtaFit(frequency, v1 / vg)
    index = int(np.argmin(np.abs(frequency - VG_READ_HZ)))
    conductance, capacitance = vg_admittance(frequency[index], vg[index], v1[index], params)
    return ota, unit1, conductance, capacitance


def stage2_block(header, netlist, vdd, mode, folder):
    """Gm2, output conductance and capacitance per side at V2, and the DAC3 unit current."""
    folder = Path(folder)
    run = run_block(folder, "stage2", stage2_deck(header, netlist, vdd, mode),
                    true_operating_point=True)
    four, three = echoed(run["log"], "unit3")
    frequency, drive = read_ac(folder / "stage2_drive.txt")
    _, inject = read_ac(folder / "stage2_inject.txt")
    admittance = 1.0 / inject
    gm = drive * admittance
    index = int(np.argmin(np.abs(frequency - VG_READ_HZ / 10)))
    return {"gm2": float(gm[index].real), "g_v2": float(admittance[index].real),
            "c_v2_total": float(admittance[index].imag / (2 * np.pi * frequency[index])),
            "i_unit3": abs(four - three), "gm2_frequency": frequency, "gm2_response": gm}


def measured_parameters(params, header, netlist, vdd, mode, folder):
    """Loop parameters with the comparator and Gm2 loads of this corner."""
    flash1, v2_node = node_capacitances(header, netlist, vdd, mode, folder)
    return params.with_values(c_vs=flash1, c_v2=v2_node - params.c2)


def loop_parameters(params, header, netlist, vdd, mode, folder, report=None):
    """Loop parameters with the loads, amplifiers and DAC units of this corner."""
    say = report or (lambda text: None)
    params = measured_parameters(params, header, netlist, vdd, mode, folder)

    # stage 2
    stage2 = stage2_block(header, netlist, vdd, mode, folder)
    say(f"stage 2: Gm2 {stage2['gm2'] * 1e6:.2f} uS, V2 output conductance "
        f"{stage2['g_v2'] * 1e6:.3f} uS, DAC3 unit {stage2['i_unit3'] * 1e6:.3f} uA")

    # stage 1
    ota, unit1, g_vg, c_vg = stage1_block(params, header, netlist, vdd, mode, folder)
    gain, c1, b1, b2 = ota.second_order(OTA_FIT_TOP_HZ)
    poles = np.abs(np.roots([b2, b1, 1.0])) / (2 * np.pi)
    say(f"stage 1: OTA {20 * np.log10(ota.dc_gain):.1f} dB, unity {ota.unity_hz / 1e6:.0f} MHz, "
        f"fit {20 * np.log10(gain):.1f} dB with poles at {poles.min() / 1e6:.2f} and "
        f"{poles.max() / 1e6:.0f} MHz and a zero at {-gain / c1 / (2 * np.pi) / 1e6:.0f} MHz")
    say(f"stage 1: VG load {c_vg * 1e15:.0f} fF and {g_vg * 1e6:.2f} uS, DAC1 unit {unit1 * 1e6:.3f} uA")
    params = params.with_values(gm2=stage2["gm2"], g_v2=stage2["g_v2"], i_unit3=stage2["i_unit3"],
                                i_unit1=unit1, ota_gain=gain, ota_second_order=(c1, b1, b2),
                                c_vg=max(c_vg, 0.0), g_vg=max(g_vg, 0.0))
    return params, ota
