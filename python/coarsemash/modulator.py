# Two-stage loop model

from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm

from .parameters import LoopParameters

# state order, all differential
CROSS, V1, FF, VS, V2, VG, OTA_STATE, SINE, COSINE = range(9)
LOOP_STATES = 7
STATES = 9


@dataclass
class Record:
    """Decisions and node voltages at the sampling edges nT."""

    params: LoopParameters
    amplitude: float
    frequency: float
    c1: np.ndarray
    c2: np.ndarray
    v1: np.ndarray
    vs: np.ndarray
    v2: np.ndarray
    u: np.ndarray

    @property
    def d1(self):
        return 2 * self.c1 - 3

    @property
    def d2(self):
        return 2 * self.c2 - 7

    @property
    def y1(self):
        return self.d1 / 3.0

    @property
    def y2(self):
        return self.d2 / 7.0

    @property
    def e1(self):
        """Stage-1 quantization error at VS, in volts."""
        return self.vs - self.params.flash1_step * self.y1


def state_matrices(p, omega=0.0):
    """Continuous-time A and B for the state order above; B takes the DAC drive."""
    a = np.zeros((STATES, STATES))
    b = np.zeros((STATES, 3))
    # A shunt capacitance at the node between R_a and C_a slows the cross
    # branch and passes only the share c_cross / (c_cross + c_cross_node) of
    # its current to VG.
    tau_cross = p.r_cross * (p.c_cross + p.c_cross_node)
    g_cross = p.c_cross / (p.c_cross + p.c_cross_node) / p.r_cross
    r1, r2 = p.r_ff1, p.r_ff2_total
    c_ff, c_s, c_v2 = p.c_ff_node, p.c_vs_node, p.c_v2_node

    # The input feeds VG and the middle node through the bridging capacitance
    # of R_direct and R_FF1 as well. The resistors' capacitances at VG and at
    # the cross node are part of the VG load that the stage-1 block measures,
    # and the bridging between the middle node and VS (R_FF2 and the trim
    # legs that are on, a few fF across 15 kOhm) counts only in each node's
    # own capacitance.
    bridge_direct, bridge_ff1, bridge_lf = p.r_direct_line[0], p.r_ff1_line[0], p.r_lf_line[0]

    # cross branch capacitor, driven from the opposite input
    a[CROSS, CROSS] = -1.0 / tau_cross
    a[CROSS, SINE] = -1.0 / tau_cross

    if p.ota_gain is None:
        # ideal integrator on the input current and DAC1, VG stays at zero
        a[V1, SINE] = (1.0 / p.r_direct - g_cross) / p.c_int
        a[V1, COSINE] = omega * bridge_direct / p.c_int
        a[V1, CROSS] = -g_cross / p.c_int
        b[V1, 0] = 1.0 / p.c_int
    else:
        # OTA from VG to V1, then VG charged by the input, DAC1 and C_int
        ota_rows(a, p)
        c_total = p.c_int + p.c_vg
        a[VG] -= p.c_int * a[V1] / c_total
        a[VG, SINE] += (1.0 / p.r_direct - g_cross) / c_total
        a[VG, COSINE] += omega * bridge_direct / c_total
        a[VG, CROSS] += -g_cross / c_total
        a[VG, VG] += -(1.0 / p.r_direct + g_cross + p.g_vg) / c_total
        b[VG, 0] = 1.0 / c_total
        a[CROSS, VG] = -1.0 / tau_cross

    # T-network middle node
    a[FF, SINE] = 1.0 / (r1 * c_ff)
    a[FF, COSINE] = omega * bridge_ff1 / c_ff
    a[FF, FF] = -(1.0 / r1 + 1.0 / r2) / c_ff
    a[FF, VS] = 1.0 / (r2 * c_ff)

    # quantizer input node with RDAC2, and V1's slope through R_LF's bridging
    a[VS, V1] = 1.0 / (p.r_lf * c_s)
    a[VS, FF] = 1.0 / (r2 * c_s)
    a[VS, VS] = -(1.0 / p.r_lf + 1.0 / r2 + 3.0 / p.r_dac2_unit) / c_s
    a[VS] += bridge_lf * a[V1] / c_s
    b[VS] += bridge_lf * b[V1] / c_s
    b[VS, 1] += 1.0 / c_s

    # Gm-C integrator with DAC3 and the output conductance at V2
    a[V2, V1] = p.gm2 / c_v2
    a[V2, V2] = -p.g_v2 / c_v2
    b[V2, 2] = 1.0 / c_v2

    # input oscillator
    a[SINE, COSINE] = omega
    a[COSINE, SINE] = -omega
    return a, b


def ota_rows(a, p):
    """V1 and OTA_STATE rows of the OTA from VG to V1.

    A single pole leaves OTA_STATE at zero. The second-order form is
    (A0 + c1 s) / (1 + b1 s + b2 s^2) in controllable form, with the
    derivative of its inner state as OTA_STATE.
    """
    gain = p.ota_gain
    if p.ota_second_order is None:
        a[V1, VG] = gain * p.ota_pole
        a[V1, V1] = -p.ota_pole
        return

    c1, b1, b2 = p.ota_second_order
    rate = np.zeros(STATES)
    rate[VG] = 1.0 / b2
    rate[V1] = -1.0 / (gain * b2)
    rate[OTA_STATE] = c1 / (gain * b2) - b1 / b2
    a[OTA_STATE] = rate
    a[V1] = c1 * rate
    a[V1, OTA_STATE] += gain


def discretize(a, b, duration):
    """Transition matrix and input matrix for a constant input over duration."""
    n, m = b.shape
    block = np.zeros((n + m, n + m))
    block[:n, :n] = a
    block[:n, n:] = b
    exponential = expm(block * duration)
    return exponential[:n, :n], exponential[:n, n:]


class Modulator:
    def __init__(self, params):
        if not 0.0 <= params.t_latch < params.period / 2:
            raise ValueError("t_latch must lie in [0, T/2)")
        self.params = params
        self.first = params.period / 2 + params.t_latch
        self.second = params.period / 2 - params.t_latch
        self._cache = {}

        # DAC drive of every code, unit by unit as the thermometer turns them on
        p = params
        units1, units3 = np.array(p.dac1_units), np.array(p.dac3_units)
        self.drive = np.zeros((4, 8, 3))
        for c1 in range(4):
            on1 = np.arange(3) < c1
            for c2 in range(8):
                on3 = np.arange(7) < c2
                self.drive[c1, c2] = (np.sum(np.where(on1, -units1, units1)),
                                      p.vdd * (3 - 2 * c1) / p.r_dac2_unit,
                                      -np.sum(np.where(on3, units3, -units3)))

        # charge kick of every code
        self.kick1 = p.c_dac2_coupling * p.vdd / p.c_vs_node * (3 - 2 * np.arange(4))
        self.kick2 = p.c_dac3_unit * p.vdd / p.c_v2_node * (7 - 2 * np.arange(8))
        self.thresholds1 = np.array(p.thresholds1)
        self.thresholds2 = np.array(p.thresholds2)

    def transitions(self, frequency):
        key = float(frequency)
        if key not in self._cache:
            a, b = state_matrices(self.params, 2 * np.pi * frequency)
            phi_a, gamma_a = discretize(a, b, self.first)
            phi_b, gamma_b = discretize(a, b, self.second)
            self._cache[key] = (phi_a, gamma_a, gamma_a @ self.drive[..., None],
                                phi_b, gamma_b, gamma_b @ self.drive[..., None])
        return self._cache[key]

    def noise_currents(self, total, seed):
        """Seeded VG noise current held over each half of every period.

        Held white noise of variance S / (2 D) over a time D has the one-sided
        density S at low frequency.
        """
        density = self.params.noise_density
        if density <= 0 or seed is None:
            return None
        generator = np.random.default_rng(seed)
        first = generator.standard_normal(total) * np.sqrt(density / (2 * self.first))
        second = generator.standard_normal(total) * np.sqrt(density / (2 * self.second))
        return first, second

    def simulate(self, amplitude, frequency, cycles, warmup=32, phase=0.0,
                 initial_codes=(2, 4), noise_seed=None):
        """Run the loops for warmup + cycles periods and keep the last cycles samples.

        Gm2's excess current and the VG noise current are held over each half
        period at their values at its start. The noise needs a seed.
        """
        if cycles < 1 or warmup < 0:
            raise ValueError("cycles must be positive and warmup not negative")
        p = self.params
        phi_a, gamma_a, input_a, phi_b, gamma_b, input_b = self.transitions(frequency)
        input_a = input_a[..., 0]
        input_b = input_b[..., 0]
        omega = 2 * np.pi * frequency
        excess = np.array(p.gm2_excess, dtype=float)
        total = warmup + cycles
        noise = self.noise_currents(total, noise_seed)

        def advance(state, phi, gamma, drive, noise_current):
            # Gm2's excess current and the noise current held over the interval
            if excess.size:
                drive = drive + gamma[:, 2] * np.polyval(excess, state[V1])
            if noise_current is not None:
                drive = drive + gamma[:, 0] * noise_current
            return phi @ state + drive

        # start the tone so that its phase is exact at the first kept sample
        start = phase - omega * warmup * p.period
        state = np.zeros(STATES)
        state[SINE] = amplitude * np.sin(start)
        state[COSINE] = amplitude * np.cos(start)

        samples = np.zeros((total, 4))
        codes = np.zeros((total, 2), dtype=int)
        c1_old, c2_old = initial_codes
        thresholds1, thresholds2 = self.thresholds1, self.thresholds2
        kick1, kick2 = self.kick1, self.kick2

        for n in range(total):
            # sample both flashes
            c1 = int(np.count_nonzero(state[VS] > thresholds1))
            c2 = int(np.count_nonzero(state[V2] > thresholds2))
            samples[n] = state[V1], state[VS], state[V2], state[SINE]
            codes[n] = c1, c2

            # hold the old decisions until the DAC edge
            state = advance(state, phi_a, gamma_a, input_a[c1_old, c2_old],
                            None if noise is None else noise[0][n])

            # DAC edge with charge sharing through CDAC2 and CDAC3
            state[VS] += kick1[c1] - kick1[c1_old]
            state[V2] += kick2[c2] - kick2[c2_old]
            state = advance(state, phi_b, gamma_b, input_b[c1, c2],
                            None if noise is None else noise[1][n])
            c1_old, c2_old = c1, c2

        kept = slice(warmup, total)
        return Record(params=p, amplitude=amplitude, frequency=frequency,
                      c1=codes[kept, 0], c2=codes[kept, 1],
                      v1=samples[kept, 0], vs=samples[kept, 1],
                      v2=samples[kept, 2], u=samples[kept, 3])


def sampled_loop(params):
    """Sampled-data loop from y1 and y2 to the loop states.

    Returns phi, p and r with z[n+1] = phi z[n] + p y[n-1] + r y[n], for
    y = (y1, y2) in units of full scale.
    """
    model = Modulator(params)
    a, b = state_matrices(params)
    a, b = a[:LOOP_STATES, :LOOP_STATES], b[:LOOP_STATES]
    phi_a, gamma_a = discretize(a, b, model.first)
    phi_b, gamma_b = discretize(a, b, model.second)

    # drive and kick per unit of y1 and of y2
    pr = params
    drive = np.array([[-3 * pr.i_unit1, -3 * pr.vdd / pr.r_dac2_unit, 0.0],
                      [0.0, 0.0, -7 * pr.i_unit3]]).T
    kick = np.zeros((LOOP_STATES, 2))
    kick[VS, 0] = -3 * pr.c_dac2_coupling * pr.vdd / pr.c_vs_node
    kick[V2, 1] = -7 * pr.c_dac3_unit * pr.vdd / pr.c_v2_node

    phi = phi_b @ phi_a
    p = phi_b @ (gamma_a @ drive - kick)
    r = phi_b @ kick + gamma_b @ drive
    return phi, p, r


def loop_response(params, frequencies):
    """Transfer from y1 and y2 to every loop state at z = exp(j 2 pi f T)."""
    phi, p, r = sampled_loop(params)
    identity = np.eye(LOOP_STATES)
    result = []
    for f in np.atleast_1d(frequencies):
        z = np.exp(2j * np.pi * f * params.period)
        result.append(np.linalg.solve(z * identity - phi, p / z + r))
    return np.array(result)


def noise_transfer(params, frequencies):
    """NTF of stage 1 and stage 2 with each flash as unity gain plus error."""
    response = loop_response(params, frequencies)
    ntf1 = 1.0 / (1.0 - response[:, VS, 0] / params.flash1_step)
    ntf2 = 1.0 / (1.0 - response[:, V2, 1] / params.flash2_step)
    return ntf1, ntf2


def input_suppression_linear(params, frequency):
    """Input over V1 tone in dB, flash 1 as unity gain and its error left out."""
    return -20 * np.log10(abs(v1_input_transfer(params, frequency)))


def open_loop_input(params, frequency):
    """Loop states per unit input tone with the DACs held, the input's slope terms included."""
    omega = 2 * np.pi * frequency
    a, _ = state_matrices(params, omega)
    a_loop = a[:LOOP_STATES, :LOOP_STATES]

    # the cosine column holds omega times each slope term, so j of it is the phasor
    b_input = a[:LOOP_STATES, SINE] + 1j * a[:LOOP_STATES, COSINE]
    return np.linalg.solve(1j * omega * np.eye(LOOP_STATES) - a_loop, b_input)


def v1_input_transfer(params, frequency):
    """Complex V1 tone per unit input, both sampled at nT."""
    open_loop = open_loop_input(params, frequency)

    response = loop_response(params, frequency)[0]
    gain1 = response[VS, 0] / params.flash1_step
    y1 = open_loop[VS] / params.flash1_step / (1.0 - gain1)
    return open_loop[V1] + response[V1, 0] * y1
