import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402


def two_pole(frequency, gain, pole_1, pole_2):
    s = 2j * math.pi * np.asarray(frequency)
    return gain / ((1 + s / (2 * math.pi * pole_1)) * (1 + s / (2 * math.pi * pole_2)))


def exact_margin(gain, pole_1, pole_2):
    # Bisection on |T| = 1, independent of the code under test
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        value = abs(two_pole([middle], gain, pole_1, pole_2)[0])
        low, high = (middle, high) if value > 1 else (low, middle)
    phase = -math.degrees(math.atan(low / pole_1) + math.atan(low / pole_2))
    return low, 180 + phase


FREQUENCY = np.logspace(2, 10, 801)


# phase margin of known loops

def test_single_pole_is_ninety_degrees():
    ugf, margin = loop.phase_margin(FREQUENCY, two_pole(FREQUENCY, 1000, 1e3, 1e12))
    assert ugf == pytest.approx(1e6, rel=0.01)
    assert margin == pytest.approx(90, abs=0.5)


@pytest.mark.parametrize("pole_2", [2e6, 5e5, 2e7])
def test_two_pole_margin(pole_2):
    gain = two_pole(FREQUENCY, 1000, 1e3, pole_2)
    ugf, margin = loop.phase_margin(FREQUENCY, gain)
    exact_ugf, exact = exact_margin(1000, 1e3, pole_2)
    assert ugf == pytest.approx(exact_ugf, rel=0.02)
    assert margin == pytest.approx(exact, abs=0.5)


def test_integrating_loop_is_judged():
    # Dominant pole below the sweep: the first point already reads about -90 degrees.
    gain = two_pole(FREQUENCY, 1e7, 1.0, 2e6)
    ugf, margin = loop.phase_margin(FREQUENCY, gain)
    exact_ugf, exact = exact_margin(1e7, 1.0, 2e6)
    assert ugf == pytest.approx(exact_ugf, rel=0.02)
    assert margin == pytest.approx(exact, abs=0.5)


def test_positive_feedback_fails():
    # A loop gain of -T at low frequency must be refused, not read as a margin above 180.
    with pytest.raises(loop.LoopError):
        loop.phase_margin(FREQUENCY, -two_pole(FREQUENCY, 1000, 1e3, 2e6))


def test_worst_margin_in_both_orders():
    first = [(61.0, 1e6, "a"), (47.0, 2e6, "b")]
    assert loop.worst_margin(first) == 47.0
    assert loop.worst_margin(list(reversed(first))) == 47.0
    with pytest.raises(loop.LoopError):
        loop.worst_margin([])


@pytest.mark.parametrize("gain", [
    two_pole(FREQUENCY, 0.5, 1e3, 1e6),
    np.full(len(FREQUENCY), 10.0 + 0j),
])
def test_no_crossing_fails(gain):
    with pytest.raises(loop.LoopError):
        loop.phase_margin(FREQUENCY, gain)


def test_bad_frequencies_fail():
    with pytest.raises(loop.LoopError):
        loop.phase_margin(FREQUENCY[::-1], two_pole(FREQUENCY, 1000, 1e3, 2e6))
    bad = two_pole(FREQUENCY, 1000, 1e3, 2e6)
    bad[10] = np.nan
    with pytest.raises(loop.LoopError):
        loop.phase_margin(FREQUENCY, bad)


# probe insertion

CELL = """.subckt fvf out in vss
Xfollow d in s vss stage
Xsink s d vss vss stage
.ends
"""


def test_probe_breaks_exactly_one_gate():
    text = loop.insert_probe(CELL, "fvf", "s", "d")
    assert "Xsink s d_brk vss vss stage" in text
    assert "Vbrk d d_brk dc 0 ac {vinj}" in text
    assert "Ibrk 0 d dc 0 ac {iinj}" in text
    assert "Xfollow d in s vss stage" in text


@pytest.mark.parametrize("drain, gate", [("s", "in"), ("x", "d")])
def test_probe_without_a_device_fails(drain, gate):
    with pytest.raises(loop.LoopError):
        loop.insert_probe(CELL, "fvf", drain, gate)


def test_probe_looks_inside_its_own_subcircuit():
    text = loop.insert_probe(CELL + CELL.replace(".subckt fvf", ".subckt other"), "fvf", "s", "d")
    assert text.count("d_brk") == 2


def test_probe_with_two_devices_on_other_sources_fails():
    with pytest.raises(loop.LoopError):
        loop.insert_probe(CELL.replace(".ends", "Xtwin s d other vss stage\n.ends"), "fvf", "s", "d")


def test_probe_breaks_every_part_of_a_drawn_sink():
    text = loop.insert_probe(CELL.replace(".ends", "Xpart s d vss vss stage\n.ends"), "fvf", "s", "d")
    assert "Xsink s d_brk vss vss stage" in text
    assert "Xpart s d_brk vss vss stage" in text
    assert text.count("Vbrk d d_brk") == 1
    assert "Xfollow d in s vss stage" in text


# wrdata reading

def test_read_columns(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text("".join(f"{k} {k * 2} {k} {k * 3}\n" for k in range(1, 6)))
    scale, (first, second) = loop.read_columns(path, 2)
    assert list(scale) == [1, 2, 3, 4, 5]
    assert list(second) == [3, 6, 9, 12, 15]


@pytest.mark.parametrize("text", ["", "1 2 3\n" * 5, "1 2 x 4\n" * 5, "1 2 1 2\n"])
def test_read_columns_garbled_fails(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    with pytest.raises(loop.LoopError):
        loop.read_columns(path, 2)


def test_read_columns_missing_fails(tmp_path):
    with pytest.raises(OSError):
        loop.read_columns(tmp_path / "none.txt", 2)


# a two-pole loop in ngspice, broken and measured like the cells

STAGE = """* two-pole loop with a known answer
.param vinj=1 iinj=0
.subckt stage d g s b gm=1m r=1meg c=1p
Gm d s g s {{gm}}
R1 d s {{r}}
C1 d s {{c}}
Cg g s 10f
.ends
{cell}
Xloop out in 0 loopcell
Vin in 0 0
.control
set num_threads=1
ac dec 40 100 10g
let vd_re = real(v(xloop.m))
let vd_im = imag(v(xloop.m))
let vl_re = real(v(xloop.m_brk))
let vl_im = imag(v(xloop.m_brk))
wrdata probe_v.txt vd_re vd_im vl_re vl_im
alterparam vinj=0
alterparam iinj=1
reset
ac dec 40 100 10g
let is_re = real(i(v.xloop.vbrk))
let is_im = imag(i(v.xloop.vbrk))
wrdata probe_i.txt is_re is_im
.endc
.end
"""

# Stage one drives m (1 MOhm, 1 pF: 159 kHz); stage two reads m through a
# 10 kOhm input and drives the loop back into stage one's input (1 MOhm, 10 fF).
LOOPCELL = """.subckt loopcell out in vss
Xone m x vss vss stage gm=1m r=1meg c=1p
Rload m vss 10k
Xtwo x m vss vss stage gm=-1m r=1meg c=10f
.ends"""


def test_ngspice_loop_matches_analysis(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    cell = loop.insert_probe(LOOPCELL, "loopcell", "x", "m")
    (tmp_path / "loop.sp").write_text(STAGE.format(cell=cell))
    result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    frequency, (a, b, c, d) = loop.read_columns(tmp_path / "probe_v.txt", 4)
    _, (e, f) = loop.read_columns(tmp_path / "probe_i.txt", 2)
    gain = loop.loop_gain(a + 1j * b, c + 1j * d, e + 1j * f)

    # Exact loop: m carries 1 MOhm, 1 pF, 10 kOhm and a 10 fF gate; x carries 1 MOhm, 10 fF and a gate.
    s = 2j * math.pi * frequency
    z_m = 1 / (1 / 1e6 + s * 1e-12 + 1 / 10e3 + s * 10e-15)
    z_x = 1 / (1 / 1e6 + s * 10e-15 + s * 10e-15)
    exact = 1e-3 * z_m * 1e-3 * z_x
    assert np.allclose(gain[:200], exact[:200], rtol=0.01)
    ugf, margin = loop.phase_margin(frequency, gain)
    exact_ugf, exact_margin_deg = loop.phase_margin(frequency, exact)
    assert ugf == pytest.approx(exact_ugf, rel=0.02)
    assert margin == pytest.approx(exact_margin_deg, abs=1)
