"""THD budget: each path's second harmonic referred to the output, as a phasor against the input tone."""

import numpy as np

from measure import MeasureError

UNITS = {"na": 1e-9, "pa": 1e-12, "mv": 1e-3, "mag": 1.0, "mv_per_ua": 1e3}
OCTAVE = {"50e3": "100e3", "100e3": "200e3"}


def phasor(values, name, unit):
    """Complex value of the figures NAME_UNIT and NAME_deg, in SI units."""
    try:
        magnitude, degrees = values[f"{name}_{unit}"], values[f"{name}_deg"]
    except KeyError as error:
        raise MeasureError(f"figure {error.args[0]} is missing") from error
    return magnitude * UNITS[unit] * np.exp(1j * np.radians(degrees))


def drive(values, run):
    unit = "mv" if run.startswith("cell_") else "na"
    try:
        amplitude = values[f"{run}_drive_{unit}"] * UNITS[unit]
    except KeyError as error:
        raise MeasureError(f"figure {error.args[0]} is missing") from error
    if amplitude <= 0:
        raise MeasureError(f"{run} has no drive")
    return amplitude


def gain(values, run, port):
    """Fundamental of a port per unit of its run's drive."""
    return phasor(values, f"{run}_{port}_h1", "na") / drive(values, run)


def curvature(values, run, port):
    """Second harmonic of a port per unit of its run's drive squared."""
    return phasor(values, f"{run}_{port}_h2", "pa") / drive(values, run) ** 2


def transfer(values, source, point, vector="iout"):
    unit = "mag" if vector == "iout" else "mv_per_ua"
    return phasor(values, f"ac_{source}_{point}_{vector}", unit)


def budget(refer, paths, tone):
    """Rows (path, node, phasor at the output in A), the whole filter's harmonic and its fundamental.

    Each path's curvature from its bench is scaled to the drive that it sees in the
    filter and carried to the output by the transfer from its node at twice the tone.
    refer holds the refer bench's figures and paths those of the other benches.
    """
    if tone not in OCTAVE:
        raise MeasureError(f"no budget at a {tone} Hz tone")
    octave = OCTAVE[tone]
    amplitude = drive(refer, f"tone_{tone}")
    output = transfer(refer, "iin", tone)
    state_1 = transfer(refer, "iin", tone, "n1")
    state_2 = transfer(refer, "iin", tone, "n2")
    carry = {node: transfer(refer, node, octave) for node in ("n1", "n2", "sum", "b", "c")}
    carry["out"] = 1.0

    def at_output(k2, node, drive_gain):
        return k2 * (drive_gain * amplitude) ** 2 * carry[node]

    cell = {name: f"cell_{name}_{tone}" for name in "abc"}
    rows = [
        ("GM_a output", "n1", at_output(curvature(paths, cell["a"], "out"), "n1", state_2)),
        ("GM_b output", "b", at_output(curvature(paths, cell["b"], "out"), "b", state_1)),
        ("GM_c output", "c", at_output(curvature(paths, cell["c"], "out"), "c", state_2)),
        ("GM_a and GM_c inputs", "n2",
         at_output(curvature(paths, cell["a"], "in") + curvature(paths, cell["c"], "in"), "n2", state_2)),
        ("GM_b input", "n1", at_output(curvature(paths, cell["b"], "in"), "n1", state_1)),
    ]

    run = f"input_{tone}"
    rows += [
        ("input mirror, node-2 copy", "n2", at_output(curvature(paths, run, "in_n2"), "n2", 1.0)),
        ("input mirror, sum copy", "sum", at_output(curvature(paths, run, "in_sum"), "sum", 1.0)),
        ("replica copies of the input", "n1, n2, sum",
         sum(at_output(curvature(paths, run, f"bias_{node}"), node, 1.0) for node in ("n1", "n2", "sum"))),
    ]

    # The c run's output also carries the output copy at its own sum current, which is
    # taken out with the s run's curvature.
    current_b = gain(paths, cell["b"], "out") * state_1
    current_c = gain(paths, cell["c"], "out") * state_2
    output_copy = curvature(paths, f"mirror_s_{tone}", "iout")
    sum_per_c = gain(paths, f"mirror_c_{tone}", "iout") / gain(paths, f"mirror_s_{tone}", "iout")
    sum_copies = curvature(paths, f"mirror_c_{tone}", "iout") - output_copy * sum_per_c ** 2
    rows += [
        ("GM_b turn-round into node 2", "n2",
         at_output(curvature(paths, f"mirror_b_{tone}", "n2"), "n2", current_b)),
        ("GM_c turn-round into node 2", "n2",
         at_output(curvature(paths, f"mirror_c_{tone}", "n2"), "n2", current_c)),
        ("GM_c sum copies", "out", at_output(sum_copies, "out", current_c)),
        ("output copy", "out", at_output(output_copy, "out", output / transfer(refer, "sum", tone))),
    ]

    whole = curvature(refer, f"tone_{tone}", "iout") * amplitude ** 2
    return rows, whole, abs(output) * amplitude


def dbc(value, fundamental):
    return 20 * np.log10(abs(value) / fundamental) if value != 0 else -np.inf
