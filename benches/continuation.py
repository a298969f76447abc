"""Operating points of the analog level reached by continuation in I0 from the nominal one.

ngspice starts every op and ac from its default junction voltages, and gmin and source
stepping start from zero, so alter and op keep nothing of the last point. Under the
HSPICE compatibility that signoff sets, a dc sweep solves every point that way too. The
continuation is therefore a transient: I0 ramps from the nominal operating point in steps
of 2% and holds at each point asked for. The state at the end of a hold seeds a later deck
through .nodeset on every node, and a plain Newton op there lands on the DC solution of
the same branch.
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.ngspice import OutputError, SimulationError, read_table, run_batch  # noqa: E402
from measure import MeasureError, crossing_frequency, ripple_db  # noqa: E402
from whole_circuit import ROOT, BenchError, analog_deck, environment, netlist  # noqa: E402

LARGEST_STEP = 0.02
STEP_TIME = 2e-6
HOLD_TIME = 40e-6
STATE_TOLERANCE = 1e-3

# ngspice 45 reads optran's first three words as Newton, gmin stepping and source
# stepping (0 skips each); a step of 0 turns its transient fallback off.
COLD = "optran 1 1 1 0 1u 0"
NEWTON = "optran 1 0 0 0 1u 0"

RAW_NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class ContinuationError(Exception):
    """An operating point that was not reached; the message says where and why."""


class RawError(Exception):
    pass


# The ramp

def ramp(start, targets, largest=LARGEST_STEP, step_time=STEP_TIME, hold=HOLD_TIME):
    """PWL corners (time, I0) from start through each target in turn, and the time each hold ends.

    I0 moves in equal geometric steps of at most largest between targets, one step_time
    each, and rests for hold at every target. The targets must lie on one side of start,
    in order away from it.
    """
    if start <= 0 or not targets or any(target <= 0 for target in targets):
        raise ContinuationError("I0 must be positive, with one target at least")
    path = [start] + list(targets)
    if not all((b - a) * (path[1] - start) > 0 for a, b in zip(path, path[1:])):
        raise ContinuationError("the targets do not move away from the start in one direction")
    corners, ends = [(0.0, start)], []
    time, current = 0.0, start
    for target in targets:
        count = math.ceil(abs(math.log(target / current)) / math.log(1 + largest) * (1 - 1e-12))
        for k in range(1, count + 1):
            time += step_time
            corners.append((time, current * (target / current) ** (k / count)))
        current = target
        corners[-1] = (time, target)
        time += hold
        corners.append((time, target))
        ends.append(time)
    return corners, ends


def current_at(corners, time):
    times, currents = zip(*corners)
    return float(np.interp(time, times, currents))


def pwl(corners):
    pairs = [f"{time:.9g} {current:.9g}" for time, current in corners]
    lines = [" ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6)]
    return "PWL(" + "\n+ ".join(lines) + ")"


def geometric_points(low, high, count):
    return [low * (high / low) ** (k / (count - 1)) for k in range(count)]


# Raw files

def read_raw(path):
    """Names and values (one row a point) of an ngspice ASCII raw file of real vectors."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: missing")
    lines = path.read_text().splitlines()
    header = {}
    for number, line in enumerate(lines):
        if line in ("Variables:", "Values:"):
            header[line] = number
        elif ":" in line and "Variables:" not in header:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        first, values = header["Variables:"], header["Values:"]
    except (KeyError, ValueError):
        raise RawError(f"{path}: not an ngspice raw file") from None
    if header.get("Flags") != "real":
        raise RawError(f"{path}: flags {header.get('Flags')!r}, expected real")

    names = []
    for line in lines[first + 1:first + 1 + count]:
        fields = line.split()
        if len(fields) < 2 or fields[0] != str(len(names)):
            raise RawError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1])
    if len(names) != count:
        raise RawError(f"{path}: {len(names)} of {count} variables named")
    fields = " ".join(lines[values + 1:]).split()
    if len(fields) != points * (count + 1):
        raise RawError(f"{path}: {len(fields)} fields for {points} points of {count} variables")
    rows = np.array(fields, dtype=object).reshape(points, count + 1)
    if any(rows[k, 0] != str(k) for k in range(points)):
        raise RawError(f"{path}: points out of order")
    if not all(RAW_NUMBER.fullmatch(field) for field in rows[:, 1:].flat):
        raise RawError(f"{path}: a value is not a number")
    data = rows[:, 1:].astype(float)
    if not np.all(np.isfinite(data)):
        raise RawError(f"{path}: a value is not finite")
    return names, data


def node_names(names):
    """The circuit's node voltages among a raw file's vectors; device-internal nodes carry '#'."""
    return [name for name in names if name.startswith("v(") and "#" not in name]


def states_at(names, data, times):
    """Node voltages at each of times, from a transient's raw names and data; None past its end."""
    if not names or names[0] != "time":
        raise RawError("the first vector is not time")
    time = data[:, 0]
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise RawError("time missing or not increasing")
    states = []
    for moment in times:
        if moment > time[-1] * (1 + 1e-9):
            states.append(None)
            continue
        states.append({name: float(np.interp(moment, time, data[:, k]))
                       for k, name in enumerate(names) if k and name.startswith("v(")})
    return states


def nodeset_lines(state):
    return "\n".join(f".nodeset {name}={value:.9g}" for name, value in state.items())


def largest_difference(state, other):
    """Largest difference over the nodes of state, and the node where it falls."""
    missing = [name for name in state if name not in other]
    if missing or not state:
        raise ContinuationError(f"states to compare lack {', '.join(missing[:3]) or 'every node'}")
    node = max(state, key=lambda name: abs(state[name] - other[name]))
    return abs(state[node] - other[node]), node


def ladder_used(log):
    """True if an op in log needed gmin or source stepping or ngspice's transient op."""
    return bool(re.search(r"(?i)gmin stepping|source stepping|transient op started", log))


# Decks

class Chain:
    """The analog level of one run: its nominal op, ramps in I0 from it, and decks at points on them."""

    def __init__(self, folder, header, cells=None, body=None):
        self.folder = Path(folder)
        self.header = header
        if body is None:
            body = netlist(cells, whole=False)
        self.body = f".include {ROOT / 'benches/i0_range.inc'}\n{body}"
        self.start = None
        self.state = None

    def deck(self, name, title, i0, control, state=None):
        body = self.body + ("\n" + nodeset_lines(state) if state else "")
        text = analog_deck(title, header=self.header, body=body, i0=i0,
                           control="set num_threads=1\n" + control)
        return run_batch(self.folder, name, text)

    def raw(self, name):
        try:
            return read_raw(self.folder / name)
        except RawError as error:
            raise ContinuationError(str(error)) from None

    def nominal(self, i0):
        """The op at i0 from ngspice's own start, gmin and source stepping allowed; its state."""
        try:
            self.deck("nominal", "operating point at the nominal I0", f"{i0:.9g}",
                      f"{COLD}\nop\nset filetype=ascii\nwrite nominal.raw")
        except SimulationError as error:
            raise ContinuationError(f"no operating point at the nominal {i0 * 1e6:.4g} uA ({error})") from None
        names, data = self.raw("nominal.raw")
        self.start = i0
        self.state = {name: float(data[0, names.index(name)]) for name in node_names(names)}
        return self.state

    def walk(self, name, targets):
        """States at the end of each target's hold on one ramp from the nominal op.

        Returns a state for each target, or a ContinuationError for a target that the
        ramp did not reach, whose message says where it stopped.
        """
        corners, ends = ramp(self.start, targets)
        saves = "\n".join(f"save {node}" for node in self.state)
        raw = self.folder / f"{name}.raw"
        raw.unlink(missing_ok=True)
        failure = None
        try:
            # The transient's own op starts from the nominal state and may only use Newton.
            # Its time steps are half a ramp step at most, so each moves I0 by 1% or less.
            log = self.deck(name, "continuation in I0", pwl(corners),
                            f"{NEWTON}\n{saves}\ntran {STEP_TIME / 2:.6g} {ends[-1]:.9g} 0 {STEP_TIME / 2:.6g}\n"
                            f"set filetype=ascii\nwrite {name}.raw", self.state)
            if ladder_used(log):
                raise ContinuationError(f"{name}: the ramp's first op left the nominal state")
        except SimulationError as error:
            failure = error
        if not raw.is_file():
            reason = ContinuationError(f"the ramp from {self.start * 1e6:.4g} uA wrote no points ({failure})")
            return [reason for _ in targets]
        names, data = self.raw(f"{name}.raw")
        try:
            states = states_at(names, data, ends)
        except RawError as error:
            raise ContinuationError(f"{name}.raw: {error}") from None
        stop = current_at(corners, data[-1, 0]) * 1e6 if len(data) else self.start * 1e6
        reason = ContinuationError(f"the ramp from {self.start * 1e6:.4g} uA stopped at {stop:.4g} uA ({failure})")
        if failure and all(state is not None for state in states):
            raise ContinuationError(f"{name}: ngspice failed after the last hold ({failure})")
        return [reason if state is None else state for state in states]

    def point(self, name, state, i0, control="", tolerance=STATE_TOLERANCE):
        """Log of control run after a plain Newton op at i0 from state, and the op's node voltages.

        Unless tolerance is None, the op must land within it of state on every node.
        """
        try:
            log = self.deck(name, "operating point from a given state", f"{i0:.9g}",
                            f"{NEWTON}\nop\nset filetype=ascii\nwrite {name}.raw\n{control}", state)
        except SimulationError as error:
            raise ContinuationError(f"no operating point at {i0 * 1e6:.4g} uA from the given "
                                    f"state ({error})") from None
        names, data = self.raw(f"{name}.raw")
        reached = {node: float(data[0, names.index(node)]) for node in names if node in state}
        difference, node = largest_difference(state, reached)
        if tolerance is not None and difference > tolerance:
            raise ContinuationError(f"the op at {i0 * 1e6:.4g} uA left the continuation's state by "
                                    f"{difference * 1e3:.1f} mV at {node}")
        return log, reached


# AC figures

# The crossing alone is read on the old tune deck's sweep; the ripple needs trim's band.
CROSSING_SWEEP = "dec 40 10k 1meg"
RIPPLE_SWEEP = "dec 50 1k 1meg"

AC_CONTROL = """ac {sweep}
let h_re = real(i(vout))
let h_im = imag(i(vout))
set wr_vecnames
set wr_singlescale
wrdata {name}.txt h_re h_im
"""


def ac_figures(path, ripple=False):
    """Crossing in Hz and, if asked, the ripple in dB of the transfer written by AC_CONTROL."""
    try:
        table = read_table(path, ["frequency", "h_re", "h_im"])
    except OutputError as error:
        raise ContinuationError(str(error)) from None
    h = table["h_re"] + 1j * table["h_im"]
    if np.any(h == 0):
        raise ContinuationError(f"{Path(path).name}: the output is zero at some frequency")
    try:
        crossing = crossing_frequency(table["frequency"], np.degrees(np.angle(h)))
        if not ripple:
            return crossing, None
        return crossing, ripple_db(table["frequency"], 20 * np.log10(np.abs(h)), 1e3, 1e6)
    except MeasureError as error:
        raise ContinuationError(f"{Path(path).name}: {error}") from None


def ac_point(chain, name, state, i0, ripple=False):
    sweep = RIPPLE_SWEEP if ripple else CROSSING_SWEEP
    chain.point(name, state, i0, AC_CONTROL.format(name=name, sweep=sweep))
    return ac_figures(chain.folder / f"{name}.txt", ripple)


def declared_range():
    """i0_lo, i0_nom and i0_hi in amps from benches/i0_range.inc."""
    text = (ROOT / "benches/i0_range.inc").read_text()
    found = dict(re.findall(r"\b(i0_lo|i0_nom|i0_hi)=([0-9.]+)u\b", text))
    if sorted(found) != ["i0_hi", "i0_lo", "i0_nom"]:
        raise ContinuationError("benches/i0_range.inc: i0_lo, i0_nom and i0_hi not all found")
    return {name: float(value) * 1e-6 for name, value in found.items()}


def open_chain(bench):
    """The declared range and a Chain on the cells that signoff gives a command bench,
    or None once the error is printed under the bench's name."""
    try:
        folder, header, cells = environment()
        limits = declared_range()
        return limits, Chain(folder, header, cells)
    except (OSError, BenchError, ContinuationError) as error:
        print(f"{bench}: error: {error}", file=sys.stderr)
        return None
