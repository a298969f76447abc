"""Continuation in I0: the ramp, raw files, states, the AC figures and the decks' bookkeeping."""
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import continuation as cont  # noqa: E402
from model.ngspice import SimulationError  # noqa: E402


# the ramp

def test_ramp_up_to_one_target():
    corners, ends = cont.ramp(1e-6, [1.1e-6], step_time=2e-6, hold=40e-6)
    times, currents = zip(*corners)
    # ln(1.1)/ln(1.02) = 4.81, so five equal steps and a hold
    assert len(corners) == 7
    assert times[5] == pytest.approx(10e-6) and ends == [pytest.approx(50e-6)]
    assert currents[5] == currents[6] == 1.1e-6
    ratios = np.array(currents[1:6]) / np.array(currents[:5])
    assert np.allclose(ratios, 1.1 ** 0.2)


def test_ramp_down_through_two_targets():
    corners, ends = cont.ramp(4e-6, [2e-6, 1e-6])
    currents = [current for _, current in corners]
    assert np.all(np.diff(currents) <= 0)
    steps = np.array(currents[1:]) / np.array(currents[:-1])
    assert np.all(steps >= 1 / 1.02 - 1e-12)
    assert cont.current_at(corners, ends[0]) == pytest.approx(2e-6)
    assert cont.current_at(corners, ends[1]) == pytest.approx(1e-6)
    assert cont.current_at(corners, ends[0] - cont.HOLD_TIME) == pytest.approx(2e-6)
    assert ends[1] > ends[0]


@pytest.mark.parametrize("start, targets", [(4e-6, [2e-6, 3e-6]), (4e-6, [5e-6, 2e-6]), (4e-6, []),
                                            (0.0, [1e-6]), (4e-6, [-1e-6]), (4e-6, [4e-6])])
def test_ramp_refuses_targets_out_of_order(start, targets):
    with pytest.raises(cont.ContinuationError):
        cont.ramp(start, targets)


def test_pwl_keeps_every_corner():
    corners, _ = cont.ramp(4e-6, [12.8e-6])
    text = cont.pwl(corners)
    numbers = [float(word) for word in text[4:-1].replace("+", " ").split()]
    assert len(numbers) == 2 * len(corners)
    assert numbers[-1] == pytest.approx(12.8e-6) and numbers[1] == pytest.approx(4e-6)


def test_geometric_points():
    points = cont.geometric_points(1e-6, 16e-6, 5)
    assert points == pytest.approx([1e-6, 2e-6, 4e-6, 8e-6, 16e-6])


# raw files

RAW = """Title: * test
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 3
Variables:
\t0\ttime\ttime
\t1\tv(n1)\tvoltage
\t2\tv(m.x1.m1#body)\tvoltage
Values:
 0\t0.000000000000000e+00
\t1.000000000000000e+00
\t0.5
 1\t1.0e-06
\t1.2
\t0.5
 2\t3.0e-06
\t1.4
\t0.5
"""


def write(tmp_path, text, name="run.raw"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_read_raw(tmp_path):
    names, data = cont.read_raw(write(tmp_path, RAW))
    assert names == ["time", "v(n1)", "v(m.x1.m1#body)"]
    assert data.shape == (3, 3)
    assert data[2, 1] == 1.4 and data[1, 0] == 1e-6


@pytest.mark.parametrize("change", [
    ("No. Points: 3", "No. Points: 4"),
    ("\t1.4\n", "\t1.4x\n"),
    ("\t1.4\n", "\tnan\n"),
    ("Flags: real", "Flags: complex"),
    ("\t1\tv(n1)", "\t7\tv(n1)"),
    (" 2\t3.0e-06", " 5\t3.0e-06"),
    ("Values:\n", "Vals:\n"),
])
def test_garbled_raw_fails(tmp_path, change):
    with pytest.raises(cont.RawError):
        cont.read_raw(write(tmp_path, RAW.replace(*change)))


def test_missing_raw_fails(tmp_path):
    with pytest.raises(cont.RawError):
        cont.read_raw(tmp_path / "none.raw")


def test_node_names_leave_out_device_nodes_and_currents():
    names = ["time", "v(xdut.n1)", "v(m.x.m1#body)", "i(vout)", "v(xdut.xcore.xgm_a.q)"]
    assert cont.node_names(names) == ["v(xdut.n1)", "v(xdut.xcore.xgm_a.q)"]


# states

def test_states_at_interpolates_and_stops_at_the_end(tmp_path):
    names, data = cont.read_raw(write(tmp_path, RAW))
    early, late, beyond = cont.states_at(names, data, [0.5e-6, 2e-6, 4e-6])
    assert early["v(n1)"] == pytest.approx(1.1)
    assert late["v(n1)"] == pytest.approx(1.3)
    assert beyond is None
    assert "time" not in early


def test_states_at_needs_increasing_time(tmp_path):
    names, data = cont.read_raw(write(tmp_path, RAW))
    with pytest.raises(cont.RawError):
        cont.states_at(names, data[::-1], [1e-6])
    with pytest.raises(cont.RawError):
        cont.states_at(["v(n1)", "time", "x"], data, [1e-6])


@pytest.mark.parametrize("first, second", [({"v(a)": 1.0, "v(b)": 1.25}, {"v(a)": 1.01, "v(b)": 1.0}),
                                           ({"v(a)": 1.01, "v(b)": 1.0}, {"v(a)": 1.0, "v(b)": 1.25})])
def test_largest_difference_in_both_orders(first, second):
    difference, node = cont.largest_difference(first, second)
    assert difference == pytest.approx(0.25) and node == "v(b)"


def test_largest_difference_of_unequal_states_fails():
    with pytest.raises(cont.ContinuationError):
        cont.largest_difference({"v(a)": 1.0, "v(b)": 1.0}, {"v(a)": 1.0})


def test_nodeset_lines():
    assert cont.nodeset_lines({"v(xdut.n1)": 1.125}) == ".nodeset v(xdut.n1)=1.125"


def test_ladder_in_a_log():
    assert cont.ladder_used("Note: Starting dynamic gmin stepping\n")
    assert cont.ladder_used("Note: Transient op started\n")
    assert not cont.ladder_used("No. of Data Rows : 1\n")


# ngspice's fallback must be off: a deck with no operating point fails instead

SINGULAR = """* no DC solution
i1 0 1 1m
c1 1 0 1n
r2 2 0 1k
v2 2 0 1
.control
{optran}
op
print v(2)
.endc
.end
"""


def test_cold_op_fails_without_the_fallback(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    with pytest.raises(SimulationError):
        cont.run_batch(tmp_path, "cold", SINGULAR.format(optran=cont.COLD))
    log = (tmp_path / "cold.log").read_text()
    assert "source stepping failed" in log
    assert "Transient op started" not in log

    # the same deck at ngspice's defaults lands on the fallback
    (tmp_path / "plain.sp").write_text(SINGULAR.format(optran=""))
    plain = subprocess.run(["ngspice", "-b", "plain.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert "Transient op started" in plain.stdout + plain.stderr


# the decks' bookkeeping, with ngspice replaced

NODES = ["v(xdut.n1)", "v(xdut.n2)"]


def raw_text(plot, names, rows):
    lines = ["Title: * fake", f"Plotname: {plot}", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    lines.append("Values:")
    for k, row in enumerate(rows):
        lines.append(f" {k}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


class FakeChain(cont.Chain):
    """A chain whose ngspice writes a made-up raw file: the op lands at `op`, and a ramp
    follows I0 (n1 = 1 V + I0 in uA / 100) until `stop`, where it fails."""

    def __init__(self, folder, op=None, stop=None):
        self.folder = Path(folder)
        self.op, self.stop = op, stop
        self.start = 4e-6
        self.state = {"v(xdut.n1)": 1.04, "v(xdut.n2)": 1.0}

    def deck(self, name, title, i0, control, state=None):
        (self.folder / f"{name}.log").write_text("")
        if "\ntran " in control:
            corners = [tuple(map(float, pair)) for pair in
                       zip(*[iter(i0[4:-1].replace("+", " ").split())] * 2)]
            end = corners[-1][0] if self.stop is None else self.stop
            times = [time for time, _ in corners if time < end] + [end]
            rows = [(t, 1 + cont.current_at(corners, t) * 1e4, 1.0) for t in times]
            (self.folder / f"{name}.raw").write_text(raw_text("Transient", ["time"] + NODES, rows))
            if self.stop is not None:
                raise SimulationError("timestep too small")
            return ""
        (self.folder / f"{name}.raw").write_text(raw_text("Operating Point", NODES, [self.op]))
        return "log"


def test_walk_gives_states_up_to_where_the_ramp_stopped(tmp_path):
    corners, ends = cont.ramp(4e-6, [6e-6, 8e-6])
    chain = FakeChain(tmp_path, stop=(ends[0] + ends[1]) / 2)
    first, second = chain.walk("ramp", [6e-6, 8e-6])
    assert first["v(xdut.n1)"] == pytest.approx(1.06)
    assert isinstance(second, cont.ContinuationError)
    assert "stopped at" in str(second) and "timestep too small" in str(second)


def test_walk_reaches_every_target(tmp_path):
    states = FakeChain(tmp_path).walk("ramp", [3e-6, 1e-6])
    assert [state["v(xdut.n1)"] for state in states] == pytest.approx([1.03, 1.01])


@pytest.mark.parametrize("offset, fails", [(0.5e-3, False), (5e-3, True), (-5e-3, True)])
def test_point_must_stay_on_the_state(tmp_path, offset, fails):
    state = {"v(xdut.n1)": 1.1, "v(xdut.n2)": 1.0}
    chain = FakeChain(tmp_path, op=[1.1 + offset, 1.0])
    if fails:
        with pytest.raises(cont.ContinuationError, match="left the continuation's state by 5.0 mV"):
            chain.point("op", state, 5e-6)
    else:
        _, reached = chain.point("op", state, 5e-6)
        assert reached["v(xdut.n1)"] == pytest.approx(1.1005)
    _, reached = chain.point("op", state, 5e-6, tolerance=None)
    assert reached["v(xdut.n1)"] == pytest.approx(1.1 + offset)


# AC figures

def all_pass(frequency, f0, q=0.7):
    s = 1j * np.asarray(frequency) / f0
    return (s * s - s / q + 1) / (s * s + s / q + 1)


def write_ac(tmp_path, frequency, h, name="ac.txt"):
    rows = ["frequency h_re h_im"] + [f"{f:.10e} {v.real:.10e} {v.imag:.10e}" for f, v in zip(frequency, h)]
    return write(tmp_path, "\n".join(rows) + "\n", name)


FREQUENCY = np.geomspace(1e3, 1e6, 151)


@pytest.mark.parametrize("f0", [50e3, 100e3])
def test_crossing_of_an_all_pass(tmp_path, f0):
    crossing, ripple = cont.ac_figures(write_ac(tmp_path, FREQUENCY, all_pass(FREQUENCY, f0)))
    assert crossing == pytest.approx(f0, rel=1e-3)
    assert ripple is None


def test_ripple_of_a_known_bump(tmp_path):
    bump = 10 ** (0.75 / 20 * np.exp(-np.log(FREQUENCY / 30e3) ** 2))
    _, ripple = cont.ac_figures(write_ac(tmp_path, FREQUENCY, bump * all_pass(FREQUENCY, 100e3)), ripple=True)
    assert ripple == pytest.approx(0.75, abs=0.01)


def test_phase_of_the_wrong_sign_has_no_crossing(tmp_path):
    with pytest.raises(cont.ContinuationError):
        cont.ac_figures(write_ac(tmp_path, FREQUENCY, np.conj(all_pass(FREQUENCY, 100e3))))


def test_missing_or_short_ac_fails(tmp_path):
    with pytest.raises(cont.ContinuationError):
        cont.ac_figures(tmp_path / "none.txt")
    path = write_ac(tmp_path, FREQUENCY, all_pass(FREQUENCY, 100e3))
    path.write_text(path.read_text() + "1e6 0.5\n")
    with pytest.raises(cont.ContinuationError):
        cont.ac_figures(path)


def test_declared_range_is_read_from_the_include():
    limits = cont.declared_range()
    text = (ROOT / "benches/i0_range.inc").read_text()
    assert f"i0_lo={limits['i0_lo'] * 1e6:.4g}u" in text
    assert limits["i0_lo"] < limits["i0_nom"] < limits["i0_hi"]
