"""Measurements on ngspice wrdata output for the caiman_phase benches."""

import os
import re
import sys

import numpy as np

POINTS_PER_PERIOD = 256
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class MeasureError(Exception):
    """A figure that cannot be measured from the data given."""


# Reading

def read_wrdata(path, vectors, complex_values=False):
    """Read an ngspice wrdata file written without a header.

    Every vector takes a pair of columns (scale, value), or a triple
    (scale, real, imaginary) when complex_values is set, in the order of
    vectors. Returns the scale and a dict of value arrays by vector name.
    Raises MeasureError if the file is missing, empty or garbled, or if the
    scale is not strictly increasing or differs between vectors.
    """
    if not vectors:
        raise MeasureError("no vectors named")
    width = 3 if complex_values else 2
    columns = width * len(vectors)
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from error

    rows = []
    numbers = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {columns} "
                               f"for {' '.join(vectors)}")
        for field in fields:
            if not NUMBER.fullmatch(field):
                raise MeasureError(f"{path}:{number}: not a number: {field!r}")
        rows.append([float(field) for field in fields])
        numbers.append(number)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data lines, at least 2 needed")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        bad = int(np.flatnonzero(~np.all(np.isfinite(data), axis=1))[0])
        raise MeasureError(f"{path}:{numbers[bad]}: value out of range")

    scale = data[:, 0]
    for index, name in enumerate(vectors):
        if not np.array_equal(data[:, index * width], scale):
            raise MeasureError(f"{path}: scale column of {name} differs from the first")

    # Time points closer together than the printed digits resolve show up as
    # repeats here. A deck can print more digits with "set numdgt=12".
    steps = np.diff(scale)
    if np.any(steps <= 0):
        bad = int(np.flatnonzero(steps <= 0)[0]) + 1
        raise MeasureError(f"{path}:{numbers[bad]}: scale not strictly increasing "
                           f"({scale[bad - 1]:.9g} then {scale[bad]:.9g})")

    values = {}
    for index, name in enumerate(vectors):
        column = data[:, index * width + 1]
        if complex_values:
            column = column + 1j * data[:, index * width + 2]
        values[name] = column
    return scale, values


def _record(t, x):
    """Checked float arrays of a waveform."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or t.shape != x.shape:
        raise MeasureError("scale and values differ in shape")
    if len(t) < 2:
        raise MeasureError(f"{len(t)} points, at least 2 needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise MeasureError("record holds a value out of range")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("scale not strictly increasing")
    return t, x


def _whole(count):
    """True for a finite whole number of at least 1."""
    return bool(np.isfinite(count) and count >= 1 and int(count) == count)


# Tones

def _period_samples(t, x, freq, periods, points=POINTS_PER_PERIOD):
    """Uniform samples over the last whole periods of a record."""
    t, x = _record(t, x)
    if not 0 < freq < np.inf:
        raise MeasureError(f"frequency must be positive, got {freq}")
    if not _whole(periods):
        raise MeasureError(f"periods must be a whole number of at least 1, got {periods}")
    if points < 64:
        raise MeasureError(f"{points} points per period, at least 64 needed")
    span = periods / freq
    held = (t[-1] - t[0]) * freq
    if held < periods * (1 - 1e-9):
        raise MeasureError(f"record holds {held:.3f} periods of {freq:g} Hz, {periods} needed")
    count = int(periods) * points
    grid = t[-1] - span + np.arange(count) * (span / count)
    return grid, np.interp(grid, t, x)


def _last_periods(t, x, freq, periods, points=POINTS_PER_PERIOD):
    """Uniform samples over the last whole periods of a record, DC removed."""
    grid, samples = _period_samples(t, x, freq, periods, points)
    return grid, samples - samples.mean()


def _bin(grid, samples, freq):
    """Complex amplitude at freq, referred to cos(2 pi freq t)."""
    return 2.0 / len(grid) * np.sum(samples * np.exp(-2j * np.pi * freq * grid))


def tone(t, x, freq, periods):
    """Amplitude and phase (degrees) of the component at freq.

    Taken from the last whole periods of the record, resampled uniformly
    by linear interpolation, as x = amplitude * cos(2 pi freq t + phase).
    """
    grid, samples = _last_periods(t, x, freq, periods)
    value = _bin(grid, samples, freq)
    return abs(value), float(np.degrees(np.angle(value)))


def wrap_phase(degrees):
    """Wrap a phase into (-360, 0], so that +180 reads -180 and +10 reads -350."""
    return float(-np.mod(-degrees, 360.0)) + 0.0


def phase_gain(t, x_in, x_out, freq, periods):
    """Phase (degrees, wrapped by wrap_phase) and gain (dB) of x_out over x_in at freq."""
    amplitude_in, phase_in = tone(t, x_in, freq, periods)
    amplitude_out, phase_out = tone(t, x_out, freq, periods)
    if amplitude_in == 0 or amplitude_out == 0:
        raise MeasureError(f"no signal at {freq:g} Hz")
    return wrap_phase(phase_out - phase_in), 20 * np.log10(amplitude_out / amplitude_in)


def harmonic_phasors(t, x, freq, periods, count=2):
    """Complex amplitudes of harmonics 1 to count, referred to cos(2 pi k freq t).

    Taken from the last whole periods of the record like tone(), so that
    x = sum of |a_k| cos(2 pi k freq t + angle(a_k)) plus the mean.
    """
    if not _whole(count):
        raise MeasureError(f"count must be a whole number of at least 1, got {count}")
    grid, samples = _last_periods(t, x, freq, periods, max(POINTS_PER_PERIOD, 4 * int(count)))
    return [complex(_bin(grid, samples, order * freq)) for order in range(1, int(count) + 1)]


def thd(t, x, freq, periods, harmonics=5):
    """THD in dB: power of harmonics 2 to harmonics over the fundamental."""
    if harmonics < 2:
        raise MeasureError(f"harmonics must be at least 2, got {harmonics}")
    points = max(POINTS_PER_PERIOD, 4 * harmonics)
    grid, samples = _last_periods(t, x, freq, periods, points)
    power = [abs(_bin(grid, samples, order * freq)) ** 2 for order in range(1, harmonics + 1)]
    if power[0] == 0:
        raise MeasureError(f"no fundamental at {freq:g} Hz")
    if sum(power[1:]) == 0:
        raise MeasureError("no harmonic content at all, so THD has no value in dB")
    return 10 * np.log10(sum(power[1:]) / power[0])


# Time domain

def _from(t, x, t0):
    """The record from t0 on, starting with a point interpolated at t0."""
    if not t[0] <= t0 < t[-1]:
        raise MeasureError(f"start {t0:.6g} s lies outside the record "
                           f"({t[0]:.6g} s to {t[-1]:.6g} s)")
    keep = t > t0
    return np.concatenate(([t0], t[keep])), np.concatenate(([np.interp(t0, t, x)], x[keep]))


def _mean(t, x, start, stop):
    """Mean of the piecewise-linear waveform over [start, stop]."""
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, x)
    return np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (stop - start)


def running_mean(t, x, window, points=POINTS_PER_PERIOD):
    """Mean over the trailing window, on a uniform grid that starts one window in."""
    t, x = _record(t, x)
    if window <= 0:
        raise MeasureError(f"window must be positive, got {window}")
    if t[-1] - t[0] <= window:
        raise MeasureError("record is no longer than the averaging window")
    step = window / points
    grid = t[0] + np.arange(int((t[-1] - t[0]) / step) + 1) * step
    samples = np.interp(grid, t, x)
    area = np.concatenate(([0.0], np.cumsum((samples[1:] + samples[:-1]) / 2 * step)))
    return grid[points:], (area[points:] - area[:-points]) / window


def settle_time(t, x, t0, final_window, tol, period=None):
    """First time after t0 from which x stays within tol * |final| of final.

    final is the mean over the last final_window seconds. With period set,
    the running mean over the trailing period is judged instead of x, so a
    tone of that period is averaged out. The trailing window makes the time
    late by up to one period, and the record must start at least one period
    before t0. Raises if x never settles, or settles only inside the final
    window, or if the final window starts before t0.
    """
    t, x = _record(t, x)
    if final_window <= 0 or tol <= 0:
        raise MeasureError("final window and tolerance must be positive")
    window_start = t[-1] - final_window
    if window_start <= t0:
        raise MeasureError(f"record ends at {t[-1]:.6g} s, before the final window "
                           f"of {final_window:.6g} s can start after {t0:.6g} s")
    final = _mean(t, x, window_start, t[-1])
    if final == 0:
        raise MeasureError("final value is zero, so a relative tolerance has no meaning")
    band = tol * abs(final)

    if period is not None:
        if t0 - period < t[0]:
            raise MeasureError(f"record must start one averaging window ({period:.6g} s) "
                               f"before {t0:.6g} s")
        t, x = running_mean(t, x, period)

    times, values = _from(t, x, t0)
    error = values - final
    outside = np.flatnonzero(np.abs(error) > band)
    if len(outside) == 0:
        return float(t0)
    last = outside[-1]
    if last == len(times) - 1:
        raise MeasureError(f"never settles within {tol:g} of {final:.6g}")
    edge = final + np.sign(error[last]) * band
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    settled = times[last] + fraction * (times[last + 1] - times[last])
    if settled > window_start:
        raise MeasureError(f"settles at {settled:.6g} s, inside the final window")
    return float(settled)


def _harmonic_basis(times, freq, harmonics):
    """Columns 1, cos(k w t) and sin(k w t) for k = 1 to harmonics."""
    phase = 2 * np.pi * freq * np.outer(times, np.arange(1, harmonics + 1))
    return np.hstack((np.ones((len(times), 1)), np.cos(phase), np.sin(phase)))


def periodic_settle_time(t, x, t0, freq, periods=3, harmonics=5, tol=0.01):
    """First time after t0 from which x stays within tol * |mean| of its steady state.

    The steady state is a least-squares fit of a mean and the first harmonics
    of freq to the last whole periods of the record, so an error of level,
    amplitude or phase all count. Returns the settle time and the fit's own
    residual, the largest |x - steady| over the fit window relative to |mean|.
    Raises if the fit window does not start after t0, if x never settles or
    settles only inside the fit window, or if the residual exceeds tol / 4,
    because the settle time is then lost in the error of the fit.
    """
    t, x = _record(t, x)
    if not _whole(harmonics):
        raise MeasureError(f"harmonics must be a whole number of at least 1, got {harmonics}")
    if not 0 < tol < np.inf:
        raise MeasureError(f"tolerance must be positive, got {tol}")
    harmonics = int(harmonics)

    # fit window
    grid, samples = _period_samples(t, x, freq, periods, max(POINTS_PER_PERIOD, 4 * harmonics))
    start = grid[0]
    if start <= t0:
        raise MeasureError(f"fit window of {periods} periods starts at {start:.6g} s, "
                           f"not after {t0:.6g} s")
    basis = _harmonic_basis(grid, freq, harmonics)
    coefficients = np.linalg.lstsq(basis, samples, rcond=None)[0]
    mean = coefficients[0]
    if mean == 0:
        raise MeasureError("mean is zero, so a relative tolerance has no meaning")
    band = tol * abs(mean)

    # error from t0 on
    times, values = _from(t, x, t0)
    error = values - _harmonic_basis(times, freq, harmonics) @ coefficients
    fit_error = np.concatenate((samples - basis @ coefficients, error[times >= start]))
    residual = float(np.abs(fit_error).max() / abs(mean))

    # last exit from the band
    outside = np.flatnonzero(np.abs(error) > band)
    settled = float(t0)
    if len(outside):
        last = outside[-1]
        if last == len(times) - 1:
            raise MeasureError(f"never settles within {tol:g} of the steady state "
                               f"(mean {mean:.6g})")
        edge = np.sign(error[last]) * band
        fraction = (edge - error[last]) / (error[last + 1] - error[last])
        settled = float(times[last] + fraction * (times[last + 1] - times[last]))
        if settled >= start:
            raise MeasureError(f"settles at {settled:.6g} s, inside the fit window "
                               f"from {start:.6g} s")

    if residual > tol / 4:
        raise MeasureError(f"fit residual is {residual:.3g} of the mean, over a quarter "
                           f"of the {tol:g} band")
    return settled, residual


def extremes(t, x, t0):
    """Least and greatest value of x from t0 to the end of the record."""
    t, x = _record(t, x)
    values = _from(t, x, t0)[1]
    return float(values.min()), float(values.max())


def falling_edge(t, x):
    """Time at which x falls through half its high level, after it first reaches that level."""
    t, x = _record(t, x)
    high = x.max()
    if high <= 0:
        raise MeasureError("signal never goes high")
    top = t[x >= 0.99 * high][0]
    return first_crossing(t, x, high / 2, top, rising=False)


def first_crossing(t, x, level, t0, rising=True):
    """Time of the first rising (or falling) crossing of level after t0, interpolated."""
    t, x = _record(t, x)
    times, values = _from(t, x, t0)
    if rising:
        hits = np.flatnonzero((values[:-1] < level) & (values[1:] >= level))
    else:
        hits = np.flatnonzero((values[:-1] > level) & (values[1:] <= level))
    if len(hits) == 0:
        edge = "rising" if rising else "falling"
        raise MeasureError(f"no {edge} crossing of {level:.6g} after {t0:.6g} s")
    i = hits[0]
    fraction = (level - values[i]) / (values[i + 1] - values[i])
    return float(times[i] + fraction * (times[i + 1] - times[i]))


# Frequency domain

def _sweep(f, y):
    """Checked arrays of a frequency sweep."""
    f, y = _record(f, y)
    if f[0] <= 0:
        raise MeasureError("frequencies must be positive")
    return f, y


def crossing_frequency(f, phase_deg, target=-180.0):
    """Frequency where the phase crosses target, interpolated in log frequency.

    The phase is unwrapped first (steps under 180 degrees are kept as they
    are), so a curve wrapped into (-180, 180] reads the same as its unwrapped
    form. Raises if the curve crosses target never or more than once.
    """
    f, phase = _sweep(f, phase_deg)
    phase = np.unwrap(phase, period=360.0)
    offset = phase - target
    hits = list(np.flatnonzero(offset[:-1] * offset[1:] < 0))
    touches = list(np.flatnonzero(offset == 0))
    if len(hits) + len(touches) != 1:
        raise MeasureError(f"phase crosses {target:g} deg {len(hits) + len(touches)} times, "
                           f"exactly 1 expected")
    if touches:
        return float(f[touches[0]])
    i = hits[0]
    fraction = (target - phase[i]) / (phase[i + 1] - phase[i])
    return float(np.exp(np.log(f[i]) + fraction * (np.log(f[i + 1]) - np.log(f[i]))))


def ripple_db(f, mag_db, fmin, fmax):
    """Peak-to-peak magnitude over [fmin, fmax], band edges interpolated in log frequency."""
    f, mag = _sweep(f, mag_db)
    if not 0 < fmin < fmax:
        raise MeasureError(f"band {fmin:g} Hz to {fmax:g} Hz is not valid")

    # Allow a little slack at the ends so that rounding of the printed
    # frequencies cannot fail a sweep that does cover the band.
    if f[0] > fmin * (1 + 1e-6) or f[-1] < fmax * (1 - 1e-6):
        raise MeasureError(f"sweep {f[0]:g} Hz to {f[-1]:g} Hz does not cover "
                           f"{fmin:g} Hz to {fmax:g} Hz")
    inside = mag[(f > fmin) & (f < fmax)]
    edges = np.interp(np.log([fmin, fmax]), np.log(f), mag)
    band = np.concatenate((edges, inside))
    return float(band.max() - band.min())


# Post scripts

def signoff_file(name):
    """Path of a data file in the run folder named by SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return os.path.join(folder, name)


def run_post(figures, *arguments):
    """Print the figures as "name = number" lines, or fail on stderr with status 1."""
    script = os.path.basename(sys.argv[0])
    try:
        values = figures(*arguments)
        for name, value in values.items():
            if not np.isfinite(value):
                raise MeasureError(f"{name} is not a finite number")
    except MeasureError as error:
        print(f"{script}: error: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
