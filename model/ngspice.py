"""Readers of ngspice output: wrdata tables written with wr_vecnames and wr_singlescale, and echoed figures."""
import math
import re
from pathlib import Path

import numpy as np


class OutputError(Exception):
    pass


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
