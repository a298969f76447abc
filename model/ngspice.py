"""ngspice in batch mode, and readers of its output: wrdata tables written with wr_vecnames and wr_singlescale, and echoed figures."""
import math
import re
import subprocess
from pathlib import Path

import numpy as np

FAILED = re.compile(r"(?im)^\s*error|simulation\(s\) aborted|timestep too small")
# A failed operating point silently becomes ngspice's transient one, which ramps
# the supplies with every node at zero and never presets the replica filter.
FALLBACK = re.compile(r"(?i)transient op started|source stepping failed")

# A deck that lets an operating point fail must deselect the fallback (optran with a
# zero step) before its first op; each failure then leaves exactly these lines.
FALLBACK_OFF = re.compile(r"optran\s+\S+\s+\S+\s+\S+\s+0\s+\S+\s+\S+")
OP_FAILED = re.compile(r"(?im)^\s*(error: the operating point could not be simulated successfully\.|"
                       r"any of the following steps may fail\.!|warning: source stepping failed|"
                       r"op simulation\(s\) aborted)\s*$")


class OutputError(Exception):
    pass


class SimulationError(Exception):
    pass


def fallback_off(text):
    """True when every optran line of the deck has a zero step and one comes before the first op."""
    lines = [line.strip().lower() for line in text.splitlines()]
    settings = [k for k, line in enumerate(lines) if line.split()[:1] == ["optran"]]
    analyses = [k for k, line in enumerate(lines) if line.split()[:1] == ["op"]]
    if not settings or not all(FALLBACK_OFF.fullmatch(lines[k]) for k in settings):
        return False
    return not analyses or settings[0] < analyses[0]


def run_batch(folder, name, text, fallback=False, op_may_fail=False):
    """Write NAME.sp in folder, run ngspice -b on it there and keep NAME.log; return the log.

    Raises SimulationError when ngspice exits non-zero or logs an error, and, unless
    fallback is true, when an operating point converged only by the transient fallback.
    With op_may_fail, an operating point may fail outright: the deck must deselect the
    fallback and test $sim_status itself.
    """
    folder = Path(folder)
    if op_may_fail and not fallback_off(text):
        raise SimulationError(f"{name}.sp lets an operating point fail but leaves the transient fallback on")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    checked = OP_FAILED.sub("", log) if op_may_fail else log
    if result.returncode != 0 or FAILED.search(checked):
        raise SimulationError(f"ngspice failed on {deck.name}, see {name}.log")
    if not fallback and FALLBACK.search(checked):
        raise SimulationError(f"{deck.name}: an operating point converged only by ngspice's "
                              f"transient fallback, see {name}.log")
    return log


def xschem_subcircuit(text):
    """An xschem netlist of a block as a subcircuit: its commented .subckt and .ends restored, its .end dropped."""
    text = re.sub(r"(?m)^\*\*(\.subckt|\.ends)", r"\1", text)
    return re.sub(r"(?m)^\.end\s*$", "", text)


def read_table(path, names, rows=None):
    """Columns of a wrdata table by vector name; complex vectors come as NAME_re and NAME_im pairs.

    The first line must name the columns. A missing file or vector, a short or ragged row, a field
    that is not a number, a NaN or an infinity, or a row count other than rows fails.
    """
    path = Path(path)
    if not path.is_file():
        raise OutputError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise OutputError(f"{path}: empty")
    header = lines[0].split()
    if any(re.fullmatch(r"[-+0-9.eE]+", word) for word in header):
        raise OutputError(f"{path}: the first line names no columns")
    data = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise OutputError(f"{path}:{number}: {len(fields)} columns, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise OutputError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise OutputError(f"{path}:{number}: not a finite number")
        data.append(values)
    if not data:
        raise OutputError(f"{path}: no rows")
    if rows is not None and len(data) != rows:
        raise OutputError(f"{path}: {len(data)} rows, expected {rows}")
    table = np.array(data)
    columns = {}
    for name in names:
        if name not in header:
            raise OutputError(f"{path}: no vector {name}")
        columns[name] = table[:, header.index(name)]
    return columns


def read_figures(text, names, prefix=""):
    """Figures echoed as 'PREFIXname = number', each exactly once."""
    figures = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(prefix + name)}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise OutputError(f"figure {prefix}{name}: found {len(found)} times, expected once")
        try:
            value = float(found[0])
        except ValueError:
            raise OutputError(f"figure {prefix}{name}: '{found[0]}' is not a number") from None
        if not math.isfinite(value):
            raise OutputError(f"figure {prefix}{name}: not a finite number")
        figures[name] = value
    return figures
