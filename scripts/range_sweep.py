"""Reader of runs/range_sweep.txt, the record of make range-sweep."""
import math
import re
from pathlib import Path


class SweepError(Exception):
    pass


SWEEP_LINE = re.compile(r"^(\w+?)_temp_(-?[0-9.]+): (.*)$")
SWEEP_FIGURE = re.compile(r"^point_(i0_ua|f180_khz|ripple_db)_(\d+) = (\S+)$")


def read_range_sweep(path):
    """Points of runs/range_sweep.txt by (corner, temperature): lists of (I0 in uA, crossing in kHz), by I0.

    Comments and the benches' reasons for a missing point are passed over. Any other line,
    a value that is not a number, a crossing without its I0 or a run without points fails.
    """
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: missing, run make range-sweep")
    runs = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        found = SWEEP_LINE.match(line)
        if not found:
            raise SweepError(f"{path}:{number}: not a line of the range sweep: {line!r}")
        corner, temperature, text = found[1], float(found[2]), found[3]
        points = runs.setdefault((corner, temperature), {})
        if text.startswith("no "):
            continue
        figure = SWEEP_FIGURE.match(text)
        if not figure:
            raise SweepError(f"{path}:{number}: not a figure of the range sweep: {text!r}")
        try:
            value = float(figure[3])
        except ValueError:
            raise SweepError(f"{path}:{number}: '{figure[3]}' is not a number") from None
        if not math.isfinite(value):
            raise SweepError(f"{path}:{number}: '{figure[3]}' is not a finite number")
        points.setdefault(int(figure[2]), {})[figure[1]] = value
    curves = {}
    for key, points in runs.items():
        pairs = []
        for step, values in points.items():
            if "f180_khz" in values and "i0_ua" not in values:
                raise SweepError(f"{path}: point {step} at {key[0]}, {key[1]:g} C has a crossing but no I0")
            if "f180_khz" in values:
                pairs.append((values["i0_ua"], values["f180_khz"]))
        if not pairs:
            raise SweepError(f"{path}: no crossing at {key[0]}, {key[1]:g} C")
        curves[key] = sorted(pairs)
    if not curves:
        raise SweepError(f"{path}: no points")
    return curves
