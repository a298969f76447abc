"""Fits of the model's parameters to block simulations."""
import math

import numpy as np

from .section import Cell, Copy, ModelError, Node


def fit_cell(v, current, v_op, i0, span=0.15, degree=3):
    """Cell from a DC sweep of its input: slope g = sqrt(i0*beta), V_T where the line meets zero, and the curvature."""
    v = np.asarray(v, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = np.abs(v - v_op) <= span + 1e-12
    if np.count_nonzero(inside) < degree + 3:
        raise ModelError(f"{np.count_nonzero(inside)} sweep points within {span} V of the operating point")
    p = np.polynomial.polynomial.polyfit(v[inside] - v_op, current[inside], degree)
    g = p[1]
    if g <= 0 or i0 <= 0:
        raise ModelError(f"cell slope {g:.3g} S or I0 {i0:.3g} A is not positive")
    return Cell(beta=g * g / i0, vt=v_op - p[0] / g, i0=i0, v_op=v_op, curvature=tuple(p[2:]))


def lag(h_low, h_high, f_high):
    """Copy from a transfer read at a low frequency and at f_high: the gain, and the delay of a first-order lag."""
    if not np.real(h_low) > 0:
        raise ModelError(f"transfer {h_low:.4g} at the low frequency is not positive")
    phase = np.angle(h_high / h_low)
    if not -math.pi / 2 < phase <= 0.2:
        raise ModelError(f"phase {math.degrees(phase):.1f} deg at {f_high:g} Hz does not fit a lag")
    return Copy(gain=float(abs(h_low)), delay=max(0.0, math.tan(-phase) / (2 * math.pi * f_high)))


def fit_node(frequency, admittance, points=200):
    """Node from its admittance: G + jw(C_direct + C_lead/(1 + jw R C_lead)), by a scan of R*C_lead."""
    f = np.asarray(frequency, dtype=float)
    y = np.asarray(admittance, dtype=complex)
    if len(f) < 6 or not np.all(np.isfinite(y)):
        raise ModelError("node admittance missing or not finite")
    conductance = float(np.real(y[0]))
    z = (y - conductance) / (2j * math.pi * f)
    best = None
    for tau in np.geomspace(1e-10, 1e-5, points):
        h = 1 / (1 + 2j * math.pi * f * tau)
        matrix = np.column_stack([np.ones(len(f)), h])
        rows = np.vstack([matrix.real, matrix.imag]) / np.abs(np.concatenate([z, z]))[:, None]
        target = np.concatenate([z.real, z.imag]) / np.abs(np.concatenate([z, z]))
        (c_direct, c_lead), *_ = np.linalg.lstsq(rows, target, rcond=None)
        error = np.sum((rows @ [c_direct, c_lead] - target) ** 2)
        if c_direct > 0 and c_lead >= 0 and (best is None or error < best[0]):
            best = (error, c_direct, c_lead, tau)
    if best is None:
        raise ModelError("no lead branch fits the node admittance")
    _, c_direct, c_lead, tau = best
    return Node(conductance=conductance, c_direct=float(c_direct), c_lead=float(c_lead),
                r_lead=float(tau / c_lead) if c_lead > 0 else 0.0)
