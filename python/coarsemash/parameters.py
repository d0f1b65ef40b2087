# Loop parameters

import json
from dataclasses import dataclass, field, fields, replace
from pathlib import Path

PERIODS = {0: 10e-9, 1: 20e-9}
FULL_SCALE_RATIO = 2.0 / 3.0
OSR = 10
TRIM_NOMINAL = 4
NO_LINE = (0.0, 0.0, 0.0)


@dataclass(frozen=True)
class LoopParameters:
    """Per-side component values of both loops at one corner and mode."""

    mode: int = 0
    vdd: float = 1.2
    period: float = 10e-9
    t_latch: float = 0.15e-9

    # input all-pass branch
    r_direct: float = 20e3
    r_cross: float = 10e3
    c_cross: float = 0.5e-12
    c_cross_node: float = 0.0

    # stage-1 integrator and DAC1; unit k carries i_unit1 (1 + dac1_mismatch[k])
    i_unit1: float = 1.2 / 90e3
    dac1_mismatch: tuple = (0.0,) * 3
    c_int: float = 0.5e-12 * 11 / 12

    # OTA with V1's real load, ideal when ota_gain is None: A0 / (1 + s / ota_pole), or
    # (A0 + c1 s) / (1 + b1 s + b2 s^2) when ota_second_order holds (c1, b1, b2)
    ota_gain: float = None
    ota_pole: float = None
    ota_second_order: tuple = None
    c_vg: float = 0.0
    g_vg: float = 0.0

    # VS node
    r_lf: float = 20e3
    r_ff1: float = 0.2 * 13.333e3
    r_ff2: float = 13.863e3
    r_trim: tuple = (184.9e3, 92.44e3, 46.22e3)
    trim_code: int = TRIM_NOMINAL
    c_ff: float = 0.70e-12
    r_dac2_unit: float = 180e3
    c_dac2_unit: float = 20e-15
    c_dac2_idle: float = 60e-15
    c_vs: float = 85e-15

    # rppd capacitances of each resistor as (bridging, first end, second end):
    # its series admittance is 1/R + s bridging and each end sees its own
    # capacitance to the body. The first end is the input, the middle node,
    # V1 or the DAC2 driver, the second end VG, the cross node, the middle
    # node or VS.
    r_direct_line: tuple = NO_LINE
    r_cross_line: tuple = NO_LINE
    r_ff1_line: tuple = NO_LINE
    r_ff2_line: tuple = NO_LINE
    r_lf_line: tuple = NO_LINE
    r_trim_line: tuple = (NO_LINE,) * 3
    r_dac2_line: tuple = NO_LINE

    # stage 2
    gm2: float = 100e-6
    g_v2: float = 0.0
    i_unit3: float = 40e-6 / 7
    dac3_mismatch: tuple = (0.0,) * 7

    # Gm2's excess current over gm2 V1 (differential A), polynomial in V1 with
    # the highest power first and zero linear and constant terms
    gm2_excess: tuple = ()

    # equivalent differential noise current at VG, one-sided A^2/Hz
    noise_density: float = 0.0
    c2: float = 1.0e-12 - 14 * 24e-15 - 50e-15
    c_dac3_unit: float = 24e-15
    c_dac3_idle: float = 7 * 24e-15
    c_v2: float = 190e-15

    # flash thresholds (differential, volts)
    th1: float = 0.1567 * 1.2
    th2: float = 2 * 0.0476 * 1.2
    offsets1: tuple = (0.0, 0.0, 0.0)
    offsets2: tuple = (0.0,) * 7

    # measured device values by instance name
    devices: dict = field(default_factory=dict, compare=False, repr=False)

    @classmethod
    def nominal(cls, mode=0, vdd=1.2, **overrides):
        """Values at tt for the given mode and supply."""
        scale = 2.0 if mode == 1 else 1.0
        r_ff = 13.333e3

        # Each trim code adds one conductance step across (1 - k) R_FF. The
        # step cancels about 3 % of DAC1 full-scale error per code near code 4.
        trim_step = 5.409e-6
        c_dac3_unit = 24e-15 * scale
        c_dac3_idle = 7 * c_dac3_unit if mode == 0 else 0.0
        # comparator inputs, Gm2 output and wire, from the tt block simulation
        c_v2 = overrides.get("c_v2", 190e-15)

        # C_FF best for input suppression at 2 MHz (1 MHz in mode 1). VS keeps
        # c_vs and the idle CDAC2 halves in both modes, so mode 1 needs more
        # than twice the mode-0 value.
        c_ff = {0: 0.70e-12, 1: 2.11e-12}[mode]

        # C_int is eleven of the twelve units that give the ideal loop gain,
        # so the larger RC product at ss_cold costs less of the noise shaping.

        # C2 is what is left of the V2 node total of 1 pF (2 pF) once CDAC3
        # and the comparator load are counted, so DAC3 moves V2 by one flash
        # full scale per period. This is the ideal loop; the schematic's C2 is
        # 0.7 of it, centred between the corners.
        c2 = 1.0e-12 * scale - 7 * c_dac3_unit - c_dac3_idle - c_v2
        values = dict(
            mode=mode,
            vdd=vdd,
            period=PERIODS[mode],
            c_cross=0.5e-12 * scale,
            c_int=0.5e-12 * 11 / 12 * scale,
            i_unit1=vdd / 90e3,
            r_ff1=0.2 * r_ff,
            r_ff2=1 / (1 / (0.8 * r_ff) - 4 * trim_step),
            r_trim=(1 / trim_step, 1 / (2 * trim_step), 1 / (4 * trim_step)),
            c_ff=c_ff,
            c_dac2_unit=20e-15 * scale,
            c_dac2_idle=3 * 20e-15 if mode == 0 else 0.0,
            c2=c2,
            c_dac3_unit=c_dac3_unit,
            c_dac3_idle=c_dac3_idle,
            th1=0.1567 * vdd,
            th2=2 * 0.0476 * vdd,
        )
        values.update(overrides)
        return cls(**values)

    @classmethod
    def from_netlist(cls, netlist_path, header_path, mode, vdd, trim_code=TRIM_NOMINAL,
                     workdir=None, **overrides):
        """Values of the cells' rppd and cap_cmim devices measured at the corner."""
        from .components import parameters_from_netlist
        return parameters_from_netlist(cls, netlist_path, header_path, mode, vdd,
                                       trim_code=trim_code, workdir=workdir, **overrides)

    def with_values(self, **changes):
        return replace(self, **changes)

    def save(self, path):
        """Write every value but the device table as JSON."""
        values = {item.name: getattr(self, item.name) for item in fields(self) if item.name != "devices"}
        Path(path).write_text(json.dumps(values, indent=1, default=float) + "\n")

    @classmethod
    def load(cls, path):
        values = json.loads(Path(path).read_text())
        known = {item.name for item in fields(cls)}
        unknown = set(values) - known
        if unknown:
            raise ValueError(f"{path} holds unknown parameters {sorted(unknown)}")
        return cls(**{name: _tuples(value) for name, value in values.items()})

    @property
    def trim_on(self):
        return tuple(bool((self.trim_code >> bit) & 1) for bit in range(len(self.r_trim)))

    @property
    def r_ff2_total(self):
        # trim branches whose TRIM bit is 1 sit in parallel with R_FF2
        conductance = 1 / self.r_ff2
        conductance += sum(1 / r for bit, r in enumerate(self.r_trim) if (self.trim_code >> bit) & 1)
        return 1 / conductance

    @property
    def r_ff(self):
        return self.r_ff1 + self.r_ff2_total

    @property
    def k_ff(self):
        return self.r_ff1 / self.r_ff

    @property
    def full_scale(self):
        """Differential peak input at 0 dBFS."""
        return FULL_SCALE_RATIO * self.vdd

    @property
    def c_vs_node(self):
        return self.c_vs + 3 * self.c_dac2_unit + self.c_dac2_idle + self.c_vs_lines

    @property
    def c_vs_lines(self):
        """rppd capacitance at VS with every other end held.

        A trim leg whose gate is open hangs from VS by one end, and below its
        own RC corner it loads VS with both end capacitances.
        """
        lines = [self.r_lf_line, self.r_ff2_line] + [self.r_dac2_line] * 3
        total = sum(bridge + second for bridge, _, second in lines)
        for on, (bridge, first, second) in zip(self.trim_on, self.r_trim_line):
            total += bridge + second if on else first + second
        return total

    @property
    def c_ff_node(self):
        """C_FF with the rppd capacitance at the middle node."""
        bridge1, _, second1 = self.r_ff1_line
        lines = [self.r_ff2_line] + [line for on, line in zip(self.trim_on, self.r_trim_line) if on]
        return self.c_ff + bridge1 + second1 + sum(bridge + first for bridge, first, _ in lines)

    @property
    def c_dac2_coupling(self):
        """Charge per volt that a DAC2 driver edge puts on VS, through CDAC2 and its resistor's bridging capacitance."""
        return self.c_dac2_unit + self.r_dac2_line[0]

    @property
    def c_v2_node(self):
        return self.c2 + 7 * self.c_dac3_unit + self.c_dac3_idle + self.c_v2

    @property
    def dac1_units(self):
        return tuple(self.i_unit1 * (1 + error) for error in self.dac1_mismatch)

    @property
    def dac3_units(self):
        return tuple(self.i_unit3 * (1 + error) for error in self.dac3_mismatch)

    @property
    def thresholds1(self):
        return tuple(k * self.th1 + offset for k, offset in zip((-1, 0, 1), self.offsets1))

    @property
    def thresholds2(self):
        return tuple(k * self.th2 + offset for k, offset in zip(range(-3, 4), self.offsets2))

    @property
    def flash1_step(self):
        """VS change per unit of y1 = (2 c1 - 3) / 3."""
        return 1.5 * self.th1

    @property
    def flash2_step(self):
        """V2 change per unit of y2 = (2 c2 - 7) / 7."""
        return 3.5 * self.th2


def _tuples(value):
    return tuple(_tuples(item) for item in value) if isinstance(value, list) else value
