#!/usr/bin/env python3
"""Operating point of caiman_analog from states held low and high, against the state reached from a power-up."""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.ngspice import SimulationError, run_batch  # noqa: E402
from continuation import Chain, ContinuationError, RawError, declared_range, read_raw, states_at  # noqa: E402
from whole_circuit import BenchError, core_net, netlist  # noqa: E402

CELL_NODES = ["r", "q", "a", "b", "d2", "g", "p4", "ex", "yr", "oh", "ol", "kb"]
REPLICA_NODES = ["rr", "qr", "ar", "br", "d2r", "gr", "p4r", "yrr", "outr", "vgf"]
STATES = ["n1", "n2"]


class StateError(Exception):
    pass


def nodes(cell_text):
    """The held nodes: both states, every cell's nodes as the given core names them, and the replica's."""
    names = [f"xdut.{state}" for state in STATES]
    names += [f"xdut.xcore.{core_net(cell_text, f'xgm_{cell}', node)}" for cell in "abc" for node in CELL_NODES]
    names += [f"xdut.xbias.{node}" for node in REPLICA_NODES]
    return names


def deck(header, body, control, pd_source, supply="{vdd}", i0="{i0_nom}"):
    return f"""* operating state
.include {header}
{body}
.include {Path('benches/i0_range.inc').resolve()}
Vdd vdda 0 {supply}
{pd_source}
Vpre pre 0 0
Vpreb pre_b 0 {supply}
Isrc 0 iin dc 10u
Rsrc iin 0 1meg
Csrc iin 0 2p
Ii0 0 i0 {i0}
Ri0 i0 0 50meg
Xdut vdda vdda vdda vdda vdda 0 pd pre pre_b iin i0 iout caiman_analog
Vout iout ild 0
XMload ild ild 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.control
set num_threads=1
{control}
.endc
.end
"""


def held(names, level):
    """Netlist lines that start an operating point with every listed node at level (a {vdd} expression)."""
    return "\n".join([f".nodeset v({node})={level}" for node in names])


def report_lines(names):
    return "\n".join(f'echo "state_{k} = $&v({name})"' for k, name in enumerate(names))


def read_states(text, count):
    values = {}
    for key, value in re.findall(r"^state_(\d+) = (\S+)$", text, re.M):
        try:
            values[int(key)] = float(value)
        except ValueError:
            raise StateError(f"garbled value {value!r} for state {key}") from None
    if sorted(values) != list(range(count)):
        raise StateError(f"{len(values)} of {count} state values read")
    return [values[k] for k in range(count)]


def largest_difference(reference, other):
    if len(reference) != len(other) or not reference:
        raise StateError("state lists differ in length")
    return max(abs(a - b) for a, b in zip(reference, other))


def run(folder, name, text):
    # The power-up starts with uic and has no operating point; every other deck's
    # operating point must converge on its own.
    try:
        return run_batch(folder, f"states_{name}", text, fallback=name.startswith("powerup"))
    except SimulationError as error:
        raise StateError(str(error)) from None


# Power-up: every node starts at zero, the supply ramps over 10 us with PD high,
# PD falls 50 us later, and the state is read at the end.
POWERUP_PD = "Vpd pd 0 PWL(0 0 10u {vdd} 60u {vdd} 60.01u 0)"
POWERUP_SUPPLY = "PWL(0 0 10u {vdd})"
RANGE_POWERUP_TIME = 200e-6


def range_points(temperature, limits):
    """The points of the range whose state is checked: both ends, and 10 uA at -40 C."""
    points = {"lo": limits["i0_lo"], "hi": limits["i0_hi"]}
    if abs(temperature + 40) < 0.5:
        points["10ua"] = 10e-6
    return points


def continued(chain, points):
    """The continuation's state at each point, or the reason it has none."""
    below = sorted((i0 for i0 in points.values() if i0 < chain.start), reverse=True)
    above = sorted(i0 for i0 in points.values() if i0 > chain.start)
    found = {}
    for name, targets in (("ramp_down", below), ("ramp_up", above)):
        if targets:
            found.update(zip(targets, chain.walk(name, targets)))
    return {label: found[i0] for label, i0 in points.items()}


def powered_up(chain, folder, header, body, label, i0):
    """The DC state that a power-up with the PD preset at i0 leads to.

    The replica's input filter is still moving at the end of the power-up, so its last
    state seeds a plain Newton op, which settles it on the same branch.
    """
    # Only the branch comes from the power-up, so its steps may be coarser than the nominal one's.
    saves = "\n".join(f"save {node}" for node in chain.state)
    text = deck(header, body, f"{saves}\ntran 0.2u {RANGE_POWERUP_TIME:.6g} 0 1u uic\n"
                f"set filetype=ascii\nwrite powerup_{label}.raw", POWERUP_PD, POWERUP_SUPPLY, f"{i0:.9g}")
    run(folder, f"powerup_{label}", text)
    try:
        names, data = read_raw(folder / f"powerup_{label}.raw")
        state = states_at(names, data, [RANGE_POWERUP_TIME])[0]
    except RawError as error:
        raise ContinuationError(f"powerup_{label}.raw: {error}") from None
    if state is None:
        raise ContinuationError(f"the power-up at {i0 * 1e6:.4g} uA ended early")
    _, reached = chain.point(f"powerup_{label}_op", state, i0, tolerance=None)
    return state, reached


def range_states(chain, folder, header, body, points, nominal):
    """Per point, the largest difference of n1 and n2 from the continuation's state, in volts,
    of the power-up's DC state and of the power-up's last transient state."""
    chain.nominal(nominal)
    along = continued(chain, points)
    states = [f"v(xdut.{state})" for state in STATES]
    differences = {}
    for label, i0 in points.items():
        state = along[label]
        if isinstance(state, ContinuationError):
            raise ContinuationError(f"no state by continuation at {i0 * 1e6:.4g} uA: {state}")
        ending, reached = powered_up(chain, folder, header, body, label, i0)
        differences[label] = (max(abs(reached[node] - state[node]) for node in states),
                              max(abs(ending[node] - state[node]) for node in states))
    return differences


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        cells = Path(os.environ["SIGNOFF_NETLIST"])
        body = netlist(cells, whole=False)
        names = nodes(cells.read_text())
        header_text = Path(header).read_text()
        supply = float(re.search(r"(?m)^\.param vdd=([0-9.]+)", header_text)[1])
        temperature = float(re.search(r"(?m)^\.temp\s+(-?[0-9.]+)", header_text)[1])
        limits = declared_range()
    except (KeyError, OSError, TypeError, BenchError, ContinuationError) as error:
        print(f"states.py: error: {error}", file=sys.stderr)
        return 1
    report = report_lines(names)
    pd_low = "Vpd pd 0 0"

    last = "let last = length(time) - 1\n"
    readout = "\n".join(f'let s{k} = v({name})[last]\necho "state_{k} = $&s{k}"' for k, name in enumerate(names))
    powerup = deck(header, body, f"tran 0.2u 200u uic\n{last}{readout}\n"
                   'let filter = v(xdut.xbias.vgf)[last]\necho "vgf_powerup = $&filter"',
                   POWERUP_PD, POWERUP_SUPPLY)
    try:
        reached = read_states(run(folder, "powerup", powerup), len(names))
        low = read_states(run(folder, "low", deck(header, body + "\n" + held(names, "0.3"), "op\n" + report, pd_low)), len(names))
        high = read_states(run(folder, "high", deck(header, body + "\n" + held(names, f"{supply - 0.3:.3f}"), "op\n" + report, pd_low)), len(names))
        # The same power-up with only the replica's input filter charged to its operating
        # level, which separates the cells' own start-up from the filter's preset.
        charged = body + f"\n.ic v(xdut.xbias.vgf)={low[names.index('xdut.xbias.vgf')]:.4f}"
        filled = read_states(run(folder, "filled", powerup.replace(body, charged)), len(names))
    except (OSError, StateError) as error:
        print(f"states.py: error: {error}", file=sys.stderr)
        return 1

    count = len(STATES)
    filter_level = re.search(r"(?m)^vgf_powerup = (\S+)$", (folder / "states_powerup.log").read_text())
    print(f"n1_powerup = {reached[0]:.4f}")
    if filter_level:
        print(f"vgf_powerup = {float(filter_level[1]):.4f}")
    print(f"n2_powerup = {reached[1]:.4f}")
    print(f"n1_held = {low[0]:.4f}")
    print(f"n2_held = {low[1]:.4f}")
    print(f"state_low_mv = {1e3 * largest_difference(reached[:count], low[:count]):.2f}")
    print(f"state_high_mv = {1e3 * largest_difference(reached[:count], high[:count]):.2f}")
    print(f"node_low_mv = {1e3 * largest_difference(reached, low):.2f}")
    print(f"node_high_mv = {1e3 * largest_difference(reached, high):.2f}")
    print(f"n1_filled = {filled[0]:.4f}")
    print(f"n2_filled = {filled[1]:.4f}")
    print(f"state_filled_mv = {1e3 * largest_difference(filled[:count], low[:count]):.2f}")
    cells = [k for k, name in enumerate(names) if ".xgm_" in name]
    print(f"cell_filled_mv = {1e3 * largest_difference([filled[k] for k in cells], [low[k] for k in cells]):.2f}")
    print(f"vgf_filled = {filled[names.index('xdut.xbias.vgf')]:.4f}")
    print(f"vgf_held = {low[names.index('xdut.xbias.vgf')]:.4f}")
    print(f"held_mv = {1e3 * largest_difference(low[:count], high[:count]):.2f}")
    print(f"held_node_mv = {1e3 * largest_difference(low, high):.2f}")
    print(f"state_mv = {1e3 * max(largest_difference(reached[:count], low[:count]), largest_difference(reached[:count], high[:count])):.2f}")

    # One state at the range's points: a failure there prints its reason and no range figure.
    points = range_points(temperature, limits)
    try:
        chain = Chain(folder, header, body=body)
        differences = range_states(chain, folder, header, body, points, limits["i0_nom"])
    except (OSError, StateError, ContinuationError) as error:
        print(f"no range_state_mv: {error}")
        return 0
    for label, (settled, ending) in differences.items():
        print(f"range_state_{label}_mv = {1e3 * settled:.2f}")
        print(f"range_powerup_{label}_mv = {1e3 * ending:.2f}")
    print(f"range_state_mv = {1e3 * max(settled for settled, _ in differences.values()):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
