"""Tests of benches/measure.py and the post scripts."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measure"
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

FIGURE = re.compile(r"^([a-z0-9_]+) = (-?\d+\.\d+)$")
OUTPUTS = ["ngspice/tone.txt", "ngspice/thd.txt", "ngspice/wake.txt"]
WAKE = ("--tone-hz", "100000")
TONE_HZ = 100e3


@pytest.fixture(scope="session")
def simulated(tmp_path_factory):
    """Folder holding fresh ngspice output of fixtures.cir."""
    folder = tmp_path_factory.mktemp("measure")
    shutil.copy(CASES / "fixtures.cir", folder)
    (folder / "ngspice").mkdir()

    try:
        result = subprocess.run(["ngspice", "-b", "fixtures.cir"], cwd=folder,
                                capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.SubprocessError) as error:
        pytest.fail(f"cannot run ngspice -b fixtures.cir: {error}", pytrace=False)

    # ngspice can exit 0 after a failed wrdata, so the files are checked too
    missing = [name for name in OUTPUTS
               if not (folder / name).is_file() or (folder / name).stat().st_size == 0]
    if result.returncode != 0 or missing:
        pytest.fail(f"ngspice -b fixtures.cir exited {result.returncode}, missing {missing}\n"
                    f"{result.stdout[-3000:]}\n{result.stderr[-3000:]}", pytrace=False)
    return folder


@pytest.fixture(scope="session")
def cases(simulated):
    """Broken case folders, built next to the fresh data."""
    def rows(name):
        return (simulated / "ngspice" / name).read_text().splitlines(keepends=True)

    def write(case, name, lines):
        (simulated / case).mkdir()
        (simulated / case / name).write_text("".join(lines))

    # repeated time row
    wake = rows("wake.txt")
    write("duplicate", "wake.txt", wake[:600] + wake[599:])

    # word in place of a number
    tone = rows("tone.txt")
    current = tone[19].split()[3]
    tone[19] = tone[19].replace(current, "-9.0000abc-06")
    write("garbled", "tone.txt", tone)

    # ends 5 us after PD falls, before READY and under the fit periods
    write("short", "wake.txt", [line for line in rows("wake.txt") if float(line.split()[0]) < 20e-6])

    # file ends inside the last time value
    thd = rows("thd.txt")
    thd[-1] = thd[-1][:thd[-1].index("e") + 2]
    write("truncated", "thd.txt", thd)

    shutil.copytree(CASES / "empty", simulated / "empty")
    return simulated


def jittered(stop, step, seed=1):
    """Nonuniform time points like an ngspice transient, from 0 to stop."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.7, int(2 * stop / step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def write_wrdata(path, t, *vectors):
    """Write columns the way ngspice wrdata does: time value per vector."""
    columns = []
    for vector in vectors:
        columns += [t, vector]
    np.savetxt(path, np.column_stack(columns), fmt="% .8e")


def run_post(script, folder, *arguments, environment=True):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if environment:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(ROOT / "benches" / script), *arguments],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, line
        values[match.group(1)] = float(match.group(2))
    return values


def assert_fails(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error" in result.stderr


# read_wrdata

def test_read_wrdata_pairs(tmp_path):
    t = np.array([0.0, 1e-6, 3e-6])
    path = tmp_path / "data.txt"
    write_wrdata(path, t, t * 2, -t)
    scale, data = measure.read_wrdata(path, ["a", "b"])
    assert np.allclose(scale, t)
    assert np.allclose(data["a"], 2 * t)
    assert np.allclose(data["b"], -t)


def test_read_wrdata_complex(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" 1.0e+03  1.0e+00 -2.0e+00  1.0e+03  3.0e+00  4.0e+00\n"
                    " 2.0e+03  5.0e-01 -1.0e+00  2.0e+03  6.0e+00  8.0e+00\n")
    scale, data = measure.read_wrdata(path, ["h", "g"], complex_values=True)
    assert np.allclose(scale, [1e3, 2e3])
    assert np.allclose(data["h"], [1 - 2j, 0.5 - 1j])
    assert np.allclose(data["g"], [3 + 4j, 6 + 8j])


def test_read_wrdata_ngspice_file(simulated):
    t, data = measure.read_wrdata(simulated / "ngspice" / "wake.txt", ["pd", "ready", "iin_ac", "iout"])
    assert len(t) == 2428
    assert data["pd"][0] == pytest.approx(1.8)
    assert data["ready"][-1] == pytest.approx(1.8)
    assert data["iin_ac"][0] == pytest.approx(10e-6)


@pytest.mark.parametrize("text, message", [
    ("", "0 data lines"),
    ("\n\n", "0 data lines"),
    ("0 1 0 2\n", "1 data lines"),
    ("0 1 0 2\n1 2 1\n", "3 columns"),
    ("0 1 0 2\n1 2 1 3 1\n", "5 columns"),
    ("0 1 0 2\n1 x 1 3\n", "not a number"),
    ("0 1 0 2\n1 nan 1 3\n", "not a number"),
    ("0 1 0 2\n1 1_0 1 3\n", "not a number"),
    ("0 1 0 2\n1 1e999 1 3\n", "out of range"),
    ("0 1 0 2\n1 2 1 3\n1 2 1 3\n", "strictly increasing"),
    ("0 1 0 2\n2 2 2 3\n1 2 1 3\n", "strictly increasing"),
    ("0 1 0 2\n1 2 1.5 3\n", "scale column of b"),
])
def test_read_wrdata_rejects(tmp_path, text, message):
    path = tmp_path / "data.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.read_wrdata(path, ["a", "b"])


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        measure.read_wrdata(tmp_path / "none.txt", ["a"])


@pytest.mark.parametrize("folder, name, vectors", [
    ("garbled", "tone.txt", ["iin_ac", "iout_ac"]),
    ("truncated", "thd.txt", ["iout"]),
    ("duplicate", "wake.txt", ["pd", "ready", "iin_ac", "iout"]),
    ("empty", "tone.txt", ["iin_ac", "iout_ac"]),
])
def test_read_wrdata_broken_cases(cases, folder, name, vectors):
    with pytest.raises(MeasureError):
        measure.read_wrdata(cases / folder / name, vectors)


# tone and phase_gain

def test_tone_amplitude_and_phase():
    t = jittered(60e-6, 0.05e-6)
    x = 3.0 + 2.5 * np.cos(2 * np.pi * 100e3 * t - np.radians(30))
    amplitude, phase = measure.tone(t, x, 100e3, 5)
    assert amplitude == pytest.approx(2.5, rel=1e-3)
    assert phase == pytest.approx(-30, abs=0.05)


def test_tone_ignores_other_tones_and_early_record():
    t = jittered(100e-6, 0.05e-6)
    x = np.cos(2 * np.pi * 100e3 * t) + 0.5 * np.cos(2 * np.pi * 300e3 * t)
    x = np.where(t < 40e-6, 10.0, x)
    amplitude, phase = measure.tone(t, x, 100e3, 5)
    assert amplitude == pytest.approx(1.0, rel=1e-3)
    assert phase == pytest.approx(0, abs=0.05)


def test_tone_too_short():
    t = jittered(45e-6, 0.05e-6)
    with pytest.raises(MeasureError, match="periods"):
        measure.tone(t, np.sin(2 * np.pi * 100e3 * t), 100e3, 5)


@pytest.mark.parametrize("periods", [0, 2.5])
def test_tone_bad_periods(periods):
    t = jittered(60e-6, 0.05e-6)
    with pytest.raises(MeasureError):
        measure.tone(t, np.sin(2 * np.pi * 100e3 * t), 100e3, periods)


@pytest.mark.parametrize("degrees, wrapped", [
    (0, 0), (-180, -180), (180, -180), (10, -350), (-10, -10), (-360, 0), (-370, -10), (540, -180),
])
def test_wrap_phase(degrees, wrapped):
    assert measure.wrap_phase(degrees) == pytest.approx(wrapped)


def test_phase_gain_inverting():
    t = jittered(60e-6, 0.05e-6)
    x_in = 10e-6 + 1e-6 * np.sin(2 * np.pi * 100e3 * t)
    x_out = -0.9 * (x_in - 10e-6) + 4e-6
    phase, gain = measure.phase_gain(t, x_in, x_out, 100e3, 5)
    assert phase == pytest.approx(-180, abs=0.05)
    assert gain == pytest.approx(-0.915, abs=0.002)


@pytest.mark.parametrize("shift, expected", [(-90, -90), (-200, -200), (10, -350), (-350, -350)])
def test_phase_gain_lag_and_lead(shift, expected):
    t = jittered(60e-6, 0.05e-6)
    x_in = np.cos(2 * np.pi * 100e3 * t + 0.7)
    x_out = 2 * np.cos(2 * np.pi * 100e3 * t + 0.7 + np.radians(shift))
    phase, gain = measure.phase_gain(t, x_in, x_out, 100e3, 5)
    assert phase == pytest.approx(expected, abs=0.05)
    assert gain == pytest.approx(6.0206, abs=0.002)


def test_phase_gain_swapped_inputs():
    t = jittered(60e-6, 0.05e-6)
    x_in = np.cos(2 * np.pi * 100e3 * t)
    x_out = 0.5 * np.cos(2 * np.pi * 100e3 * t - np.radians(60))
    assert measure.phase_gain(t, x_in, x_out, 100e3, 5) == pytest.approx((-60, -6.0206), abs=0.01)
    assert measure.phase_gain(t, x_out, x_in, 100e3, 5) == pytest.approx((-300, 6.0206), abs=0.01)


def test_phase_gain_no_input():
    t = jittered(60e-6, 0.05e-6)
    with pytest.raises(MeasureError, match="no signal"):
        measure.phase_gain(t, np.zeros_like(t), np.sin(2 * np.pi * 100e3 * t), 100e3, 5)


# harmonic_phasors

def test_harmonic_phasors():
    t = jittered(100e-6, 0.02e-6)
    w = 2 * np.pi * 50e3
    x = 1.0 + 2.0 * np.cos(w * t + 0.3) - 0.5 * np.cos(2 * w * t - 1.0) + 0.2 * np.sin(3 * w * t)
    first, second = measure.harmonic_phasors(t, x, 50e3, 4)
    assert first == pytest.approx(2.0 * np.exp(0.3j), abs=2e-4)
    assert second == pytest.approx(0.5 * np.exp(1j * (np.pi - 1.0)), abs=2e-4)
    assert measure.harmonic_phasors(t, x, 50e3, 4, 3)[2] == pytest.approx(-0.2j, abs=2e-4)


def test_harmonic_phasors_failures():
    t = jittered(100e-6, 0.02e-6)
    x = np.cos(2 * np.pi * 50e3 * t)
    with pytest.raises(MeasureError, match="count"):
        measure.harmonic_phasors(t, x, 50e3, 4, 1.5)
    with pytest.raises(MeasureError, match="periods"):
        measure.harmonic_phasors(t, x, 50e3, 6)


# thd

def test_thd_two_percent():
    t = jittered(100e-6, 0.05e-6)
    w = 2 * np.pi * 50e3
    x = 10e-6 + 4e-6 * np.sin(w * t) + 0.08e-6 * np.sin(2 * w * t + 1)
    assert measure.thd(t, x, 50e3, 4) == pytest.approx(-34.0, abs=0.2)


def test_thd_sums_harmonics_up_to_limit():
    t = jittered(100e-6, 0.05e-6)
    w = 2 * np.pi * 50e3
    x = np.sin(w * t) + 0.01 * np.sin(3 * w * t) + 0.02 * np.cos(5 * w * t) + 0.5 * np.sin(6 * w * t)
    assert measure.thd(t, x, 50e3, 4) == pytest.approx(20 * np.log10(np.sqrt(5e-4)), abs=0.05)
    both = 20 * np.log10(np.sqrt(5e-4 + 0.25))
    assert measure.thd(t, x, 50e3, 4, harmonics=6) == pytest.approx(both, abs=0.05)


def test_thd_uses_last_periods():
    t = jittered(120e-6, 0.05e-6)
    w = 2 * np.pi * 50e3
    x = np.sin(w * t) + np.where(t < 40e-6, 0.3, 0.01) * np.sin(2 * w * t)
    assert measure.thd(t, x, 50e3, 4) == pytest.approx(-40.0, abs=0.1)


def test_thd_failures():
    t = jittered(100e-6, 0.05e-6)
    with pytest.raises(MeasureError, match="periods"):
        measure.thd(t, np.sin(2 * np.pi * 50e3 * t), 50e3, 6)
    with pytest.raises(MeasureError, match="fundamental"):
        measure.thd(t, np.full_like(t, 2.0), 50e3, 4)
    with pytest.raises(MeasureError, match="harmonics"):
        measure.thd(t, np.sin(2 * np.pi * 50e3 * t), 50e3, 4, harmonics=1)


# settle_time and first_crossing

def step_response(t, t0, tau, final=1.0):
    return np.where(t < t0, 0.0, final * (1 - np.exp(-(np.maximum(t, t0) - t0) / tau)))


def test_settle_exponential():
    t = jittered(120e-6, 0.05e-6)
    x = step_response(t, 15e-6, 3e-6, final=-2.0)
    settled = measure.settle_time(t, x, 15e-6, 10e-6, 0.01)
    assert settled - 15e-6 == pytest.approx(3e-6 * np.log(100), abs=5e-9)


def test_settle_tolerance_scales():
    t = jittered(120e-6, 0.05e-6)
    x = step_response(t, 15e-6, 3e-6)
    settled = measure.settle_time(t, x, 15e-6, 10e-6, 0.02)
    assert settled - 15e-6 == pytest.approx(3e-6 * np.log(50), abs=5e-9)


@pytest.mark.parametrize("first, second", [(0.05, 0.02), (0.02, 0.05)])
def test_settle_takes_last_excursion(first, second):
    t = np.linspace(0, 100e-6, 10001)
    x = np.ones_like(t)
    x[(t > 20e-6) & (t < 30e-6)] += first
    x[(t > 50e-6) & (t < 60e-6)] -= second
    settled = measure.settle_time(t, x, 5e-6, 10e-6, 0.01)
    assert settled == pytest.approx(60e-6, abs=0.02e-6)


def test_settle_already_settled():
    t = np.linspace(0, 100e-6, 1001)
    assert measure.settle_time(t, np.ones_like(t), 5e-6, 10e-6, 0.01) == 5e-6


def test_settle_with_tone_judges_running_mean():
    t = jittered(120e-6, 0.05e-6)
    tau, period = 3e-6, 10e-6
    envelope = step_response(t, 15e-6, tau)
    x = envelope + 0.3 * np.sin(2 * np.pi * 100e3 * t)
    expected = tau * np.log(100 * tau / period * (np.exp(period / tau) - 1))
    settled = measure.settle_time(t, x, 15e-6, 10e-6, 0.01, period=period)
    assert settled - 15e-6 == pytest.approx(expected, abs=20e-9)
    with pytest.raises(MeasureError, match="final window"):
        measure.settle_time(t, x, 15e-6, 10e-6, 0.01)


def test_settle_failures():
    t = np.linspace(0, 100e-6, 1001)
    ramp = t / 100e-6
    with pytest.raises(MeasureError, match="never settles"):
        measure.settle_time(t, ramp, 5e-6, 10e-6, 0.01)
    with pytest.raises(MeasureError, match="inside the final window"):
        measure.settle_time(t, np.where(t < 92e-6, 1.0, 1.03), 5e-6, 10e-6, 0.01)
    with pytest.raises(MeasureError, match="before the final window"):
        measure.settle_time(t, np.ones_like(t), 95e-6, 10e-6, 0.01)
    with pytest.raises(MeasureError, match="zero"):
        measure.settle_time(t, np.zeros_like(t), 5e-6, 10e-6, 0.01)
    with pytest.raises(MeasureError, match="one averaging window"):
        measure.settle_time(t, np.ones_like(t), 5e-6, 10e-6, 0.01, period=10e-6)


def test_first_crossing_edges():
    t = np.linspace(0, 10e-6, 101)
    x = np.interp(t, [0, 2e-6, 3e-6, 6e-6, 7e-6, 10e-6], [0, 0, 1, 1, 0, 0])
    assert measure.first_crossing(t, x, 0.5, 0.0) == pytest.approx(2.5e-6)
    assert measure.first_crossing(t, x, 0.5, 0.0, rising=False) == pytest.approx(6.5e-6)
    assert measure.first_crossing(t, x, 0.25, 0.0) == pytest.approx(2.25e-6)
    with pytest.raises(MeasureError, match="no rising"):
        measure.first_crossing(t, x, 0.5, 3e-6)


def test_first_crossing_takes_first_of_two():
    t = np.linspace(0, 10e-6, 1001)
    pulses = np.interp(t, [0, 1e-6, 1.1e-6, 2e-6, 2.1e-6, 5e-6, 5.1e-6, 10e-6], [0, 0, 1, 1, 0, 0, 1, 1])
    assert measure.first_crossing(t, pulses, 0.5, 0.0) == pytest.approx(1.05e-6)
    assert measure.first_crossing(t, pulses, 0.5, 3e-6) == pytest.approx(5.05e-6)


def test_first_crossing_start_outside_record():
    t = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasureError, match="outside the record"):
        measure.first_crossing(t, t, 0.5, 12e-6)


# periodic_settle_time and extremes

def steady_tone(t):
    """10 uA carrying a 4 uA tone with its second and third harmonics."""
    w = 2 * np.pi * TONE_HZ * t
    return 10e-6 + 4e-6 * np.cos(w - 0.5) + 0.6e-6 * np.cos(2 * w + 1) + 0.3e-6 * np.sin(3 * w)


def decaying(t, t0, size, tau=3e-6):
    return np.where(t >= t0, size * np.exp(-(np.maximum(t, t0) - t0) / tau), 0.0)


@pytest.mark.parametrize("size, tol", [(-4e-6, 0.01), (4e-6, 0.01), (-4e-6, 0.02)])
def test_periodic_settle_exponential(size, tol):
    t = jittered(80e-6, 0.01e-6)
    x = steady_tone(t) + decaying(t, 10e-6, size)
    settled, residual = measure.periodic_settle_time(t, x, 10e-6, TONE_HZ, tol=tol)
    assert settled - 10e-6 == pytest.approx(3e-6 * np.log(abs(size) / (tol * 10e-6)), abs=2e-9)
    assert residual < 2e-5


def test_periodic_settle_doubled_error():
    t = jittered(80e-6, 0.01e-6, seed=2)
    single, _ = measure.periodic_settle_time(t, steady_tone(t) + decaying(t, 10e-6, -4e-6), 10e-6, TONE_HZ)
    double, _ = measure.periodic_settle_time(t, steady_tone(t) + decaying(t, 10e-6, -8e-6), 10e-6, TONE_HZ)
    assert double - single == pytest.approx(3e-6 * np.log(2), abs=2e-9)


def amplitude_step(t, step):
    w = 2 * np.pi * TONE_HZ * t
    return 10e-6 + np.where(t < step, 4.2e-6, 4e-6) * np.cos(w)


def phase_step(t, step):
    w = 2 * np.pi * TONE_HZ * t
    half = np.radians(1.5)
    return 10e-6 + 4e-6 * np.cos(w + np.where(t < step, half, -half))


@pytest.mark.parametrize("shape, step", [(amplitude_step, 35e-6), (phase_step, 37.5e-6)])
def test_periodic_settle_sees_tone_step(shape, step):
    # Each step falls on a peak of its error, twice the band, while the
    # trailing mean over a period moves by under two thirds of the band.
    t = jittered(80e-6, 0.01e-6)
    x = shape(t, step)
    settled, _ = measure.periodic_settle_time(t, x, 12e-6, TONE_HZ)
    assert settled == pytest.approx(step, abs=0.02e-6)
    assert measure.settle_time(t, x, 12e-6, 10e-6, 0.01, period=1 / TONE_HZ) == 12e-6


@pytest.mark.parametrize("first, second", [(0.05, 0.02), (0.02, 0.05)])
def test_periodic_settle_takes_last_excursion(first, second):
    t = np.linspace(0, 80e-6, 8001)
    x = steady_tone(t)
    x[(t > 20e-6) & (t < 25e-6)] += first * 10e-6
    x[(t > 30e-6) & (t < 35e-6)] -= second * 10e-6
    settled, _ = measure.periodic_settle_time(t, x, 10e-6, TONE_HZ)
    assert settled == pytest.approx(35e-6, abs=0.01e-6)


@pytest.mark.parametrize("first, second", [(0.001, 0.002), (0.002, -0.001)])
def test_periodic_settle_residual_is_the_largest(first, second):
    t = np.linspace(0, 80e-6, 8001)
    x = steady_tone(t)
    x[5502] += first * 10e-6
    x[7003] += second * 10e-6
    settled, residual = measure.periodic_settle_time(t, x, 10e-6, TONE_HZ)
    assert settled == 10e-6
    assert residual == pytest.approx(0.002, rel=0.03)


def test_periodic_settle_residual_limit():
    t = jittered(80e-6, 0.01e-6)
    sixth = np.cos(6 * 2 * np.pi * TONE_HZ * t)
    with pytest.raises(MeasureError, match="quarter"):
        measure.periodic_settle_time(t, steady_tone(t) + 0.04e-6 * sixth, 10e-6, TONE_HZ)
    _, residual = measure.periodic_settle_time(t, steady_tone(t) + 0.04e-6 * sixth, 10e-6, TONE_HZ,
                                               harmonics=6)
    assert residual < 2e-5
    _, residual = measure.periodic_settle_time(t, steady_tone(t) + 0.02e-6 * sixth, 10e-6, TONE_HZ)
    assert residual == pytest.approx(0.002, rel=0.02)


def test_periodic_settle_fit_window_after_start():
    t = jittered(80e-6, 0.01e-6)
    x = steady_tone(t)
    with pytest.raises(MeasureError, match="fit window"):
        measure.periodic_settle_time(t, x, 55e-6, TONE_HZ)
    with pytest.raises(MeasureError, match="fit window"):
        measure.periodic_settle_time(t, x, 10e-6, TONE_HZ, periods=7)
    assert measure.periodic_settle_time(t, x, 55e-6, TONE_HZ, periods=2)[0] == 55e-6


def test_periodic_settle_failures():
    t = jittered(80e-6, 0.01e-6)
    x = steady_tone(t)
    short = t < 25e-6
    with pytest.raises(MeasureError, match="periods"):
        measure.periodic_settle_time(t[short], x[short], 1e-6, TONE_HZ)
    with pytest.raises(MeasureError, match="never settles"):
        measure.periodic_settle_time(t, x * (1 + t / 80e-6), 10e-6, TONE_HZ)
    spike = np.where((t > 60e-6) & (t < 60.1e-6), x + 0.5e-6, x)
    with pytest.raises(MeasureError, match="inside the fit window"):
        measure.periodic_settle_time(t, spike, 10e-6, TONE_HZ)
    with pytest.raises(MeasureError, match="zero"):
        measure.periodic_settle_time(t, np.zeros_like(t), 10e-6, TONE_HZ)


@pytest.mark.parametrize("change, message", [
    ({"freq": 0}, "frequency"), ({"freq": -TONE_HZ}, "frequency"), ({"freq": np.nan}, "frequency"),
    ({"harmonics": 0}, "harmonics"), ({"harmonics": 2.5}, "harmonics"),
    ({"periods": 0}, "periods"), ({"periods": 2.5}, "periods"),
    ({"tol": 0}, "tolerance"), ({"tol": -0.01}, "tolerance"),
])
def test_periodic_settle_arguments(change, message):
    t = jittered(80e-6, 0.01e-6)
    arguments = {"freq": TONE_HZ, "periods": 3, "harmonics": 5, "tol": 0.01, **change}
    with pytest.raises(MeasureError, match=message):
        measure.periodic_settle_time(t, steady_tone(t), 10e-6, **arguments)


@pytest.mark.parametrize("high_at, low_at", [(20e-6, 30e-6), (30e-6, 20e-6)])
def test_extremes_both_orders(high_at, low_at):
    t = np.linspace(0, 50e-6, 5001)
    x = np.full_like(t, 10e-6)
    x[500] = 50e-6
    x[600] = -3e-6
    x[np.argmin(abs(t - high_at))] = 14e-6
    x[np.argmin(abs(t - low_at))] = 7e-6
    assert measure.extremes(t, x, 8e-6) == pytest.approx((7e-6, 14e-6), abs=1e-15)
    assert measure.extremes(t, x, 1e-6) == pytest.approx((-3e-6, 50e-6), abs=1e-15)


def test_extremes_start_between_points():
    t = np.array([0.0, 1e-6, 2e-6, 3e-6])
    assert measure.extremes(t, np.array([0.0, 10.0, 20.0, 30.0]), 1.5e-6) == pytest.approx((15.0, 30.0))
    assert measure.extremes(t, np.array([30.0, 20.0, 10.0, 40.0]), 0.5e-6) == pytest.approx((10.0, 40.0))


# crossing_frequency and ripple_db

def test_crossing_frequency_allpass():
    f = np.logspace(2, 8, 61)
    phase = -4 * np.degrees(np.arctan(f / 123e3))
    assert measure.crossing_frequency(f, phase) == pytest.approx(123e3, rel=1e-3)
    assert measure.crossing_frequency(f, phase, target=-90) == pytest.approx(123e3 * np.tan(np.pi / 8), rel=2e-3)


def test_crossing_frequency_wrapped_input():
    f = np.logspace(3, 6, 61)
    phase = np.degrees(np.angle(((1 - 1j * f / 70e3) / (1 + 1j * f / 70e3)) ** 2))
    assert measure.crossing_frequency(f, phase) == pytest.approx(70e3, rel=1e-3)


def test_crossing_frequency_rejects_none_or_several():
    f = np.logspace(3, 6, 31)
    with pytest.raises(MeasureError, match="0 times"):
        measure.crossing_frequency(f, np.linspace(0, -170, 31))
    with pytest.raises(MeasureError, match="2 times"):
        measure.crossing_frequency(f, -180 + 20 * np.sin(np.linspace(0.5, 7.0, 31)))


@pytest.mark.parametrize("peak_hz, trough_hz", [(10 ** 3.5, 10 ** 5.5), (10 ** 5.5, 10 ** 3.5)])
def test_ripple_both_orders(peak_hz, trough_hz):
    f = np.logspace(2, 7, 51)
    peak = 0.8 * np.exp(-np.log10(f / peak_hz) ** 2 / 0.02)
    trough = -0.3 * np.exp(-np.log10(f / trough_hz) ** 2 / 0.02)
    assert measure.ripple_db(f, peak + trough, 1e3, 1e6) == pytest.approx(1.1, abs=0.01)
    assert measure.ripple_db(f, -peak - trough, 1e3, 1e6) == pytest.approx(1.1, abs=0.01)


def test_ripple_ignores_out_of_band_and_interpolates_edges():
    f = np.array([100.0, 1e4, 1e5, 1e7])
    mag = np.array([9.0, 0.0, 1.0, -9.0])
    assert measure.ripple_db(f, mag, 1e3, 1e6) == pytest.approx(8.5, rel=1e-6)
    assert measure.ripple_db(f, mag, 1e4, 1e5) == pytest.approx(1.0)


def test_ripple_band_not_covered():
    f = np.logspace(3, 5.9, 30)
    with pytest.raises(MeasureError, match="does not cover"):
        measure.ripple_db(f, np.zeros_like(f), 1e3, 1e6)
    with pytest.raises(MeasureError, match="does not cover"):
        measure.ripple_db(np.logspace(3.1, 6, 30), np.zeros(30), 1e3, 1e6)


def test_ripple_edge_printed_below_nominal():
    f = np.array([1e3, 1e4, 9.99999999e5])
    assert measure.ripple_db(f, np.array([0.0, 0.5, 0.2]), 1e3, 1e6) == pytest.approx(0.5)


# Post scripts

def test_post_thd_ngspice(simulated):
    values = figures(run_post("post_thd.py", simulated / "ngspice"))
    assert set(values) == {"thd_db"}
    assert values["thd_db"] == pytest.approx(-33.98, abs=0.05)


WAKE_FIGURES = ["ready_us", "settle_us", "fit_residual_pct", "order_us", "phase_deg", "gain_db",
                "tone_thd_db", "peak_ua", "floor_ua", "settle_mean_us"]


def test_post_wake_ngspice(simulated):
    values = figures(run_post("post_wake.py", simulated / "ngspice", *WAKE))
    assert list(values) == WAKE_FIGURES
    settle = 3 * np.log(100)
    assert values["ready_us"] == pytest.approx(12.0, abs=0.002)
    assert values["settle_us"] == pytest.approx(settle, abs=0.005)
    assert values["fit_residual_pct"] < 0.01
    assert values["order_us"] == pytest.approx(12.0 - settle, abs=0.006)
    assert values["phase_deg"] == pytest.approx(-150.0, abs=0.01)
    assert values["gain_db"] == pytest.approx(20 * np.log10(3), abs=0.001)
    assert values["tone_thd_db"] == pytest.approx(20 * np.log10(0.4 / 3), abs=0.01)

    # The floor is at PD falling, where the RC has risen by (5 ns)^2 / (2 * 10 ns * 3 us).
    theta = np.linspace(0, 2 * np.pi, 100001)
    tone = 3 * np.sin(theta - 5 * np.pi / 6) + 0.4 * np.cos(2 * theta)
    at_pd = 2 * np.pi * TONE_HZ * 15.005e-6
    floor = 3 * np.sin(at_pd - 5 * np.pi / 6) + 0.4 * np.cos(2 * at_pd) + 10 * 25 / (2 * 10 * 3000)
    assert values["peak_ua"] == pytest.approx(10 + tone.max(), abs=0.001)
    assert values["floor_ua"] == pytest.approx(floor, abs=0.002)
    assert values["settle_mean_us"] == pytest.approx(3 * np.log(100 * 0.3 * (np.exp(10 / 3) - 1)), abs=0.005)


# The output tone is at its trough when PD falls.
PD_FALL = 35e-6 / 3


def wake_record(t, pd_fall=PD_FALL, ready_rise=PD_FALL + 12e-6, tau=2e-6):
    """1 uA input tone on 10 uA, and iout rising from 5 uA to 15 uA with a 3 uA tone 150 deg behind."""
    pd = np.interp(t, [0, pd_fall - 5e-9, pd_fall + 5e-9, 1], [1.8, 1.8, 0, 0])
    ready = np.interp(t, [0, ready_rise - 5e-9, ready_rise + 5e-9, 1], [0, 0, 1.8, 1.8])
    w = 2 * np.pi * TONE_HZ * t
    iin = 10e-6 + 1e-6 * np.sin(w)
    iout = 5e-6 + step_response(t, pd_fall, tau, final=10e-6) + 3e-6 * np.sin(w - np.radians(150))
    return pd, ready, iin, iout


def wake_times(stop=PD_FALL + 60e-6):
    """Jittered points, with the corners of both edges and PD falling itself."""
    edges = [PD_FALL - 5e-9, PD_FALL, PD_FALL + 5e-9, PD_FALL + 12e-6 - 5e-9, PD_FALL + 12e-6 + 5e-9]
    return np.union1d(jittered(stop, 0.01e-6), edges)


def test_post_wake_synthetic(tmp_path):
    t = wake_times()
    write_wrdata(tmp_path / "wake.txt", t, *wake_record(t))
    values = figures(run_post("post_wake.py", tmp_path, *WAKE))
    assert list(values) == WAKE_FIGURES

    # 10 uA * exp(-t / tau) meets 1% of 15 uA
    settle = 2 * np.log(10 / 0.15)
    assert values["ready_us"] == pytest.approx(12.0, abs=0.001)
    assert values["settle_us"] == pytest.approx(settle, abs=0.002)
    assert values["fit_residual_pct"] < 0.002
    assert values["order_us"] == pytest.approx(12.0 - settle, abs=0.003)
    assert values["phase_deg"] == pytest.approx(-150.0, abs=0.01)
    assert values["gain_db"] == pytest.approx(20 * np.log10(3), abs=0.001)
    assert values["peak_ua"] == pytest.approx(18.0, abs=0.001)
    assert values["floor_ua"] == pytest.approx(2.0, abs=0.001)

    # The mean over one 10 us period scales the step by (tau/T)(exp(T/tau) - 1).
    assert values["settle_mean_us"] == pytest.approx(2 * np.log(10 / 0.15 * 0.2 * (np.exp(5) - 1)), abs=0.01)


@pytest.mark.parametrize("second, third", [(0.06e-6, 0.03e-6), (0.03e-6, 0.06e-6), (-0.06e-6, 0.0)])
def test_post_wake_tone_thd(tmp_path, second, third):
    t = wake_times()
    pd, ready, iin, iout = wake_record(t)
    w = 2 * np.pi * TONE_HZ * t
    iout = iout + second * np.sin(2 * w + 0.3) + third * np.cos(3 * w)
    write_wrdata(tmp_path / "wake.txt", t, pd, ready, iin, iout)
    values = figures(run_post("post_wake.py", tmp_path, *WAKE))
    expected = 10 * np.log10((second ** 2 + third ** 2) / 3e-6 ** 2)
    assert values["tone_thd_db"] == pytest.approx(expected, abs=0.02)


def test_post_wake_tone_thd_over_fit_periods(tmp_path):
    t = wake_times()
    pd, ready, iin, iout = wake_record(t)

    # a large second harmonic that ends half a period before the fit window is not counted
    w = 2 * np.pi * TONE_HZ * t
    late = t > t[-1] - 3.5 / TONE_HZ
    iout = iout + np.where(late, 0.03e-6, 0.6e-6) * np.sin(2 * w)
    write_wrdata(tmp_path / "wake.txt", t, pd, ready, iin, iout)
    values = figures(run_post("post_wake.py", tmp_path, *WAKE))
    assert values["tone_thd_db"] == pytest.approx(20 * np.log10(0.01), abs=0.1)


def test_post_wake_periods(tmp_path):
    t = wake_times()
    write_wrdata(tmp_path / "wake.txt", t, *wake_record(t))
    three = figures(run_post("post_wake.py", tmp_path, *WAKE))
    two = figures(run_post("post_wake.py", tmp_path, *WAKE, "--periods", "2"))
    for name in ("settle_us", "phase_deg", "gain_db"):
        assert two[name] == pytest.approx(three[name], abs=0.002)
    assert_fails(run_post("post_wake.py", tmp_path, *WAKE, "--periods", "7"))
    assert_fails(run_post("post_wake.py", tmp_path, *WAKE, "--periods", "0"))
    assert_fails(run_post("post_wake.py", tmp_path, *WAKE, "--periods", "2.5"))


def test_post_wake_tone_over_fit_periods(tmp_path):
    t = wake_times()
    pd, ready, iin, iout = wake_record(t)

    # 0.6 deg less lag until two periods before the end, well inside the band
    w = 2 * np.pi * TONE_HZ * t
    early = t < PD_FALL + 40e-6
    iout = iout + np.where(early, 3e-6 * (np.sin(w - np.radians(149.4)) - np.sin(w - np.radians(150))), 0.0)
    write_wrdata(tmp_path / "wake.txt", t, pd, ready, iin, iout)
    three = figures(run_post("post_wake.py", tmp_path, *WAKE))
    two = figures(run_post("post_wake.py", tmp_path, *WAKE, "--periods", "2"))
    assert three["phase_deg"] == pytest.approx(-149.8, abs=0.005)
    assert two["phase_deg"] == pytest.approx(-150.0, abs=0.005)
    # The early tone is off the three-period fit by less than 3 uA * 0.6 deg, so the
    # 10 uA * exp(-t / tau) decay meets the band within that much either side of 1% of 15 uA,
    # and the settle time sees that error: it is not the clean decay's.
    slip = 3 * np.radians(0.6)
    assert 2 * np.log(10 / (0.15 + slip)) < three["settle_us"] < 2 * np.log(10 / (0.15 - slip))
    assert three["settle_us"] != pytest.approx(2 * np.log(10 / 0.15), abs=0.002)


def test_post_wake_sees_amplitude_step(tmp_path):
    t = wake_times()
    pd, ready, iin, iout = wake_record(t)
    step = PD_FALL + 25e-6
    iout = np.where(t < step, iout + 0.3e-6 * np.sin(2 * np.pi * TONE_HZ * t - np.radians(150)), iout)
    write_wrdata(tmp_path / "wake.txt", t, pd, ready, iin, iout)
    values = figures(run_post("post_wake.py", tmp_path, *WAKE))
    assert values["settle_us"] == pytest.approx(25.0, abs=0.03)
    assert values["order_us"] == pytest.approx(-13.0, abs=0.03)
    assert values["settle_mean_us"] < 16


@pytest.mark.parametrize("high_at, low_at", [(20e-6, 24e-6), (24e-6, 20e-6)])
def test_post_wake_peak_and_floor(tmp_path, high_at, low_at):
    t = wake_times()
    pd, ready, iin, iout = wake_record(t)
    iout = np.where((t > 5e-6) & (t < 5.05e-6), 50e-6, iout)
    iout = np.where((t > high_at) & (t < high_at + 0.05e-6), 30e-6, iout)
    iout = np.where((t > low_at) & (t < low_at + 0.05e-6), -1e-6, iout)
    write_wrdata(tmp_path / "wake.txt", t, pd, ready, iin, iout)
    values = figures(run_post("post_wake.py", tmp_path, *WAKE))
    assert values["peak_ua"] == pytest.approx(30.0, abs=1e-4)
    assert values["floor_ua"] == pytest.approx(-1.0, abs=1e-4)


def test_post_wake_edge_direction(tmp_path):
    t = wake_times()
    pd, ready, iin, iout = wake_record(t)
    write_wrdata(tmp_path / "wake.txt", t, 1.8 - pd, ready, iin, iout)
    assert_fails(run_post("post_wake.py", tmp_path, *WAKE))
    write_wrdata(tmp_path / "wake.txt", t, pd, 1.8 - ready, iin, iout)
    assert_fails(run_post("post_wake.py", tmp_path, *WAKE))
    write_wrdata(tmp_path / "wake.txt", t, pd, 1e-9 * ready, iin, iout)
    assert_fails(run_post("post_wake.py", tmp_path, *WAKE))


def test_post_wake_ready_before_pd_is_not_taken(tmp_path):
    t = wake_times()
    pd, ready, iin, iout = wake_record(t)
    ready = np.where((t > 2e-6) & (t < 4e-6), 1.8, ready)
    write_wrdata(tmp_path / "wake.txt", t, pd, ready, iin, iout)
    assert figures(run_post("post_wake.py", tmp_path, *WAKE))["ready_us"] == pytest.approx(12.0, abs=0.001)


def test_post_wake_bad_tone(tmp_path):
    t = wake_times()
    write_wrdata(tmp_path / "wake.txt", t, *wake_record(t))
    assert_fails(run_post("post_wake.py", tmp_path))
    assert_fails(run_post("post_wake.py", tmp_path, "--tone-hz", "30000"))
    assert_fails(run_post("post_wake.py", tmp_path, "--tone-hz", "-100000"))
    assert_fails(run_post("post_wake.py", tmp_path, "--tone-hz", "nan"))


def test_post_wake_broken_file(tmp_path):
    t = wake_times()
    write_wrdata(tmp_path / "wake.txt", t, *wake_record(t))
    lines = (tmp_path / "wake.txt").read_text().splitlines(keepends=True)
    early = int(np.sum(t < PD_FALL + 25e-6))
    garbled = list(lines)
    garbled[4000] = garbled[4000].replace(garbled[4000].split()[7], "1.2345q-06")
    broken = {
        "empty": "",
        "cut inside a number": "".join(lines[:3000]) + lines[3000][:lines[3000].rindex("e") + 2],
        "cut 25 us after PD": "".join(lines[:early]),
        "garbled": "".join(garbled),
    }
    for name, text in broken.items():
        (tmp_path / "wake.txt").write_text(text)
        result = run_post("post_wake.py", tmp_path, *WAKE)
        assert result.returncode != 0, name
        assert result.stdout == "", name
        assert "error" in result.stderr, name
    (tmp_path / "wake.txt").unlink()
    result = run_post("post_wake.py", tmp_path, *WAKE)
    assert_fails(result)
    assert "cannot read" in result.stderr


def startup_record(t, pd_fall=60e-6, tau=4e-6, lag_deg=178.0, gain=0.9):
    """PD rising with the supply over 10 us, held, then falling; tone on iin and iout."""
    pd = np.interp(t, [0, 10e-6, pd_fall - 5e-9, pd_fall + 5e-9, 1], [0, 1.8, 1.8, 0, 0])
    tone_in = 4e-6 * np.sin(2 * np.pi * 100e3 * t)
    tone_out = gain * 4e-6 * np.sin(2 * np.pi * 100e3 * t - np.radians(lag_deg))
    after = t >= pd_fall
    level = np.where(after, 10e-6 - 5e-6 * np.exp(-(np.maximum(t, pd_fall) - pd_fall) / tau), 0.0)
    return pd, 10e-6 + tone_in, level + np.where(after, tone_out, 0.0)


def test_post_startup_synthetic(tmp_path):
    t = jittered(110e-6, 0.02e-6)
    write_wrdata(tmp_path / "startup.txt", t, *startup_record(t))
    values = figures(run_post("post_startup.py", tmp_path))
    assert list(values) == ["settle_us", "fit_residual_pct", "phase_deg", "gain_db", "settle_mean_us"]
    # 5 uA * exp(-t / tau) meets the 0.1 uA band; the tone is steady from PD on.
    assert values["settle_us"] == pytest.approx(4 * np.log(50), abs=0.02)
    # what is left of the decay over the fit periods, 30 us after PD, is 0.028% of the mean
    assert 0.005 < values["fit_residual_pct"] < 0.03
    # The running mean over one 10 us period scales the 5 uA step by
    # (tau/T)(exp(T/tau) - 1).
    assert values["settle_mean_us"] == pytest.approx(4 * np.log(50 * 0.4 * (np.exp(2.5) - 1)), abs=0.02)
    assert values["phase_deg"] == pytest.approx(-178.0, abs=0.05)
    assert values["gain_db"] == pytest.approx(20 * np.log10(0.9), abs=0.005)


def test_post_startup_lead_and_slow_settling(tmp_path):
    t = jittered(110e-6, 0.02e-6)
    write_wrdata(tmp_path / "startup.txt", t, *startup_record(t, tau=2.5e-6, lag_deg=182.0, gain=0.45))
    values = figures(run_post("post_startup.py", tmp_path))
    assert values["settle_us"] == pytest.approx(2.5 * np.log(50), abs=0.02)
    assert values["settle_mean_us"] == pytest.approx(2.5 * np.log(50 * 0.25 * (np.exp(4) - 1)), abs=0.02)
    assert values["phase_deg"] == pytest.approx(-182.0, abs=0.05)
    assert values["gain_db"] == pytest.approx(20 * np.log10(0.45), abs=0.005)


def test_post_startup_pd_edges(tmp_path):
    t = jittered(110e-6, 0.02e-6)
    pd, iin, iout = startup_record(t)

    # PD that never falls, never rises, or rises instead
    write_wrdata(tmp_path / "startup.txt", t, np.where(t > 10e-6, 1.8, pd), iin, iout)
    assert_fails(run_post("post_startup.py", tmp_path))
    write_wrdata(tmp_path / "startup.txt", t, 0 * pd, iin, iout)
    assert_fails(run_post("post_startup.py", tmp_path))
    write_wrdata(tmp_path / "startup.txt", t, 1.8 - pd, iin, iout)
    assert_fails(run_post("post_startup.py", tmp_path))


def test_post_startup_output_carries_input_alone(tmp_path):
    t = jittered(110e-6, 0.02e-6)
    pd, iin, iout = startup_record(t)
    write_wrdata(tmp_path / "startup.txt", t, pd, iin, np.where(t >= 60e-6, iin, 0.0))
    values = figures(run_post("post_startup.py", tmp_path))
    assert values["phase_deg"] == pytest.approx(0.0, abs=0.05)
    assert values["gain_db"] == pytest.approx(0.0, abs=0.005)


def test_post_startup_output_still_moving(tmp_path):
    t = jittered(110e-6, 0.02e-6)
    pd, iin, iout = startup_record(t, tau=40e-6)
    write_wrdata(tmp_path / "startup.txt", t, pd, iin, iout)
    assert_fails(run_post("post_startup.py", tmp_path))


POSTS = [("post_thd.py", ()), ("post_wake.py", WAKE), ("post_startup.py", ())]


@pytest.mark.parametrize("script, arguments, folder", [
    ("post_thd.py", (), "empty"), ("post_wake.py", WAKE, "empty"), ("post_wake.py", WAKE, "short"),
    ("post_thd.py", (), "truncated"), ("post_wake.py", WAKE, "duplicate"),
    ("post_thd.py", (), "duplicate"),
])
def test_post_fails_on_broken_cases(cases, script, arguments, folder):
    assert_fails(run_post(script, cases / folder, *arguments))


@pytest.mark.parametrize("script, arguments", POSTS)
def test_post_fails_on_missing_file(script, arguments, tmp_path):
    result = run_post(script, tmp_path, *arguments)
    assert_fails(result)
    assert "cannot read" in result.stderr


@pytest.mark.parametrize("script, arguments", POSTS)
def test_post_fails_without_signoff_dir(script, arguments, tmp_path):
    result = run_post(script, tmp_path, *arguments, environment=False)
    assert_fails(result)
    assert "SIGNOFF_DIR" in result.stderr


@pytest.mark.parametrize("script, arguments, name, vectors", [
    ("post_thd.py", (), "thd.txt", 1),
    ("post_wake.py", WAKE, "wake.txt", 4), ("post_startup.py", (), "startup.txt", 3),
])
def test_post_fails_on_wrong_vector_count(script, arguments, name, vectors, tmp_path):
    t = jittered(100e-6, 0.05e-6)
    for count in (vectors - 1, vectors + 1):
        if count < 1:
            continue
        write_wrdata(tmp_path / name, t, *[np.sin(2 * np.pi * 50e3 * t)] * count)
        result = run_post(script, tmp_path, *arguments)
        assert_fails(result)
        assert "columns" in result.stderr


def test_falling_edge_after_a_ramp():
    t = np.linspace(0, 100e-6, 10001)
    pd = np.clip(t / 10e-6, 0, 1) * 1.8
    pd[t >= 60e-6] = 0.0
    assert measure.falling_edge(t, pd) == pytest.approx(60e-6, abs=2e-8)


def test_falling_edge_never_high_fails():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.falling_edge(t, np.zeros(11))
