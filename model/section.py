"""Second-order current-mode all-pass section as a state-space model."""
import math
from dataclasses import dataclass

import numpy as np


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Cell:
    """Geometric-mean cell: out = sqrt(i0*beta)*(v - vt), with the fitted curvature about v_op."""
    beta: float
    vt: float
    i0: float
    v_op: float
    curvature: tuple = ()
    delay: float = 0.0

    @property
    def g(self):
        return math.sqrt(self.i0 * self.beta)

    def current(self, v):
        out = self.g * (v - self.vt)
        for power, coefficient in enumerate(self.curvature, 2):
            out = out + coefficient * (v - self.v_op) ** power
        return out


@dataclass(frozen=True)
class Node:
    """State node: conductance, capacitance straight to ground, and the lead branch (R in series with C)."""
    conductance: float
    c_direct: float
    c_lead: float = 0.0
    r_lead: float = 0.0

    @property
    def capacitance(self):
        return self.c_direct + self.c_lead


@dataclass(frozen=True)
class Copy:
    """Current copy: gain and a first-order lag."""
    gain: float
    delay: float = 0.0


@dataclass(frozen=True)
class Section:
    cell_a: Cell
    cell_b: Cell
    cell_c: Cell
    node1: Node
    node2: Node
    w: Copy
    a: Copy
    b: Copy
    c_node: Copy
    c_sum: Copy
    out: Copy
    i_in: float = 10e-6


# Lagged paths, each with its own state: (name, source of its input, delay)
def _paths(s):
    return [
        ("a", s.cell_a.delay),
        ("b", s.cell_b.delay + s.b.delay),
        ("c_node", s.cell_c.delay + s.c_node.delay),
        ("c_sum", s.cell_c.delay + s.c_sum.delay + s.out.delay),
        ("w", s.w.delay),
        ("a_in", s.a.delay + s.out.delay),
    ]


class Dynamics:
    """C1 dV1/dt = I_T - i_a(V2), C2 dV2/dt = b i_b(V1) - c i_c(V2) - w i_in + I_S, and the output sum.

    The replica's currents I_T, I_S and I_T,sum are those that hold the fitted operating point,
    and each path with a delay passes through a first-order lag state.
    """

    def __init__(self, section):
        self.s = s = section
        self.paths = [(name, delay) for name, delay in _paths(s) if delay > 0]
        self.names = ["v1", "v2"]
        self.names += ["u1"] if s.node1.c_lead > 0 else []
        self.names += ["u2"] if s.node2.c_lead > 0 else []
        self.names += [f"lag_{name}" for name, _ in self.paths]
        self.index = {name: k for k, name in enumerate(self.names)}
        for node in (s.node1, s.node2):
            if node.c_direct <= 0 or (node.c_lead > 0 and node.r_lead <= 0):
                raise ModelError("a state node needs a positive capacitance, and a lead branch a resistance")

        v1, v2 = s.cell_b.v_op, s.cell_a.v_op
        self.i_t = s.cell_a.current(v2)
        self.i_s = s.c_node.gain * s.cell_c.current(v2) + s.w.gain * s.i_in - s.b.gain * s.cell_b.current(v1)
        self.i_t_sum = s.a.gain * s.i_in + s.c_sum.gain * s.cell_c.current(v2)
        self.x_op = self._rest(v1, v2)

    def _rest(self, v1, v2):
        x = np.zeros(len(self.names))
        x[self.index["v1"]], x[self.index["v2"]] = v1, v2
        for node, state in (("u1", v1), ("u2", v2)):
            if node in self.index:
                x[self.index[node]] = state
        for name, _ in self.paths:
            x[self.index[f"lag_{name}"]] = self._drive(name, v1, v2, self.s.i_in)
        return x

    def _drive(self, name, v1, v2, i_in):
        s = self.s
        return {
            "a": s.cell_a.current(v2),
            "b": s.b.gain * s.cell_b.current(v1),
            "c_node": s.c_node.gain * s.cell_c.current(v2),
            "c_sum": s.out.gain * s.c_sum.gain * s.cell_c.current(v2),
            "w": s.w.gain * i_in,
            "a_in": s.out.gain * s.a.gain * i_in,
        }[name]

    def _path(self, name, x, i_in):
        if f"lag_{name}" in self.index:
            return x[self.index[f"lag_{name}"]]
        return self._drive(name, x[self.index["v1"]], x[self.index["v2"]], i_in)

    def derivative(self, x, i_in):
        s = self.s
        v1, v2 = x[self.index["v1"]], x[self.index["v2"]]
        dx = np.zeros_like(x)

        i_node1 = self.i_t - self._path("a", x, i_in) - s.node1.conductance * (v1 - s.cell_b.v_op)
        i_node2 = (self._path("b", x, i_in) - self._path("c_node", x, i_in) - self._path("w", x, i_in)
                   + self.i_s - s.node2.conductance * (v2 - s.cell_a.v_op))
        for state, node, current in (("1", s.node1, i_node1), ("2", s.node2, i_node2)):
            v = x[self.index["v" + state]]
            if "u" + state in self.index:
                lead = (v - x[self.index["u" + state]]) / node.r_lead
                dx[self.index["u" + state]] = lead / node.c_lead
                current = current - lead
            dx[self.index["v" + state]] = current / node.c_direct

        for name, delay in self.paths:
            k = self.index[f"lag_{name}"]
            dx[k] = (self._drive(name, v1, v2, i_in) - x[k]) / delay
        return dx

    def output(self, x, i_in):
        return self._path("a_in", x, i_in) + self._path("c_sum", x, i_in) - self.s.out.gain * self.i_t_sum

    def linear(self, step=1e-6):
        """A, B, C, D about the operating point, by central differences (exact for the linear part)."""
        n = len(self.names)
        a = np.zeros((n, n))
        c = np.zeros((1, n))
        for k in range(n):
            dx = np.zeros(n)
            dx[k] = step
            a[:, k] = (self.derivative(self.x_op + dx, self.s.i_in) - self.derivative(self.x_op - dx, self.s.i_in)) / (2 * step)
            c[0, k] = (self.output(self.x_op + dx, self.s.i_in) - self.output(self.x_op - dx, self.s.i_in)) / (2 * step)
        di = 1e-9
        b = ((self.derivative(self.x_op, self.s.i_in + di) - self.derivative(self.x_op, self.s.i_in - di)) / (2 * di))[:, None]
        d = (self.output(self.x_op, self.s.i_in + di) - self.output(self.x_op, self.s.i_in - di)) / (2 * di)
        return a, b, c, np.array([[d]])


def response(section, frequency):
    """Small-signal i_out/i_in at each frequency."""
    a, b, c, d = Dynamics(section).linear()
    identity = np.eye(len(a))
    out = []
    for f in np.atleast_1d(frequency):
        out.append((c @ np.linalg.solve(2j * math.pi * f * identity - a, b) + d)[0, 0])
    return np.array(out)


def cascade_response(sections, frequency):
    """Sections in series, each driving the next with its output current."""
    total = np.ones(len(np.atleast_1d(frequency)), dtype=complex)
    for section in sections:
        total = total * response(section, frequency)
    return total


def unwrapped_phase_deg(h):
    """Phase in degrees, unwrapped from the first point, which must lie within +-90 degrees."""
    phase = np.unwrap(np.angle(h))
    phase -= 2 * math.pi * round(phase[0] / (2 * math.pi))
    return np.degrees(phase)


def crossing(frequency, phase_deg, target=-180.0):
    """First frequency where the phase falls through target, interpolated in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    phase_deg = np.asarray(phase_deg, dtype=float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise ModelError("frequencies missing or not increasing")
    if not np.all(np.isfinite(phase_deg)):
        raise ModelError("phase has non-finite points")
    below = np.nonzero((phase_deg[:-1] > target) & (phase_deg[1:] <= target))[0]
    if len(below) == 0:
        raise ModelError(f"phase does not cross {target:g} deg between {frequency[0]:.4g} and {frequency[-1]:.4g} Hz")
    k = below[0]
    share = (phase_deg[k] - target) / (phase_deg[k] - phase_deg[k + 1])
    return math.exp(math.log(frequency[k]) + share * (math.log(frequency[k + 1]) - math.log(frequency[k])))


def f180(section, start=1e3, stop=1e6, points=400):
    frequency = np.geomspace(start, stop, points)
    return crossing(frequency, unwrapped_phase_deg(response(section, frequency)))


def group_delay(section, frequency, step=1e-4):
    """-d(phase)/d(omega) in seconds, by a central difference of relative size step."""
    f = np.atleast_1d(np.asarray(frequency, dtype=float))
    h = response(section, np.concatenate([f * (1 - step), f * (1 + step)]))
    n = len(f)
    dphase = np.angle(h[n:] / h[:n])
    return -dphase / (2 * math.pi * f * 2 * step)


def transient(section, i_in, dt, sections_after=()):
    """Output current for an input current sampled every dt, by the trapezoidal rule with Newton steps.

    Each later section takes the output current of the one before as its input.
    """
    signal = np.asarray(i_in, dtype=float)
    for current in (section,) + tuple(sections_after):
        signal = _trapezoidal(Dynamics(current), signal, dt)
    return signal


def _trapezoidal(dynamics, i_in, dt, iterations=8):
    n = len(dynamics.names)
    x = dynamics.x_op.copy()
    out = np.empty(len(i_in))
    out[0] = dynamics.output(x, i_in[0])
    f_old = dynamics.derivative(x, i_in[0])
    a, _, _, _ = dynamics.linear()
    jacobian = np.eye(n) - 0.5 * dt * a
    for k in range(1, len(i_in)):
        guess = x + dt * f_old
        for _ in range(iterations):
            residual = guess - x - 0.5 * dt * (f_old + dynamics.derivative(guess, i_in[k]))
            correction = np.linalg.solve(jacobian, residual)
            guess = guess - correction
            if np.max(np.abs(correction)) < 1e-12:
                break
        else:
            raise ModelError(f"Newton steps did not converge at sample {k}")
        x = guess
        f_old = dynamics.derivative(x, i_in[k])
        out[k] = dynamics.output(x, i_in[k])
    return out


def harmonics(signal, periods, count=10):
    """Amplitudes of the fundamental and its harmonics, from a whole number of periods."""
    signal = np.asarray(signal, dtype=float)
    if len(signal) % periods:
        raise ModelError("the record is not a whole number of periods")
    if not np.all(np.isfinite(signal)):
        raise ModelError("the record has non-finite samples")
    spectrum = np.fft.rfft(signal - signal.mean()) * 2 / len(signal)
    bins = [periods * k for k in range(1, count + 1) if periods * k < len(spectrum)]
    if len(bins) < 2:
        raise ModelError("too few samples for the harmonics")
    return np.abs(spectrum[bins])


def thd_db(amplitudes):
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes[0] <= 0:
        raise ModelError("no fundamental")
    return 20 * math.log10(math.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])


def tone(section, amplitude, frequency, periods=64, settle=16, samples=256, sections_after=()):
    """THD of a tone on the input bias, and the output record of its last periods."""
    dt = 1 / (frequency * samples)
    t = np.arange((settle + periods) * samples) * dt
    i_in = section.i_in + amplitude * np.sin(2 * math.pi * frequency * t)
    out = transient(section, i_in, dt, sections_after)[settle * samples:]
    return thd_db(harmonics(out, periods)), out


def ideal(f0=100e3, q=0.7, c1=20e-12, i0=4e-6, v_op=0.9, vt=0.5):
    """A section of exact ratios, lossless nodes and no delay: the textbook all-pass."""
    g = 2 * math.pi * f0 * c1 * q
    cell = Cell(beta=g * g / i0, vt=vt, i0=i0, v_op=v_op)
    return Section(cell_a=cell, cell_b=cell, cell_c=cell,
                   node1=Node(0.0, c1), node2=Node(0.0, q * q * c1),
                   w=Copy(0.25), a=Copy(0.5), b=Copy(1.0), c_node=Copy(1.0), c_sum=Copy(4.0), out=Copy(2.0))
