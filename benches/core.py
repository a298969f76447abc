#!/usr/bin/env python3
"""Core bench: the core as signoff gives it, driven through its neighbours' schematics.

input_mirror, replica_bias and precharge are the bench's fixture here, as the source and
the load are, so they come from their xschem netlists and the cell netlist holds the core
alone. benches/core.sp is the deck; this runs it with those blocks in place of its include.
"""

import math
import sys

import whole_circuit as wc
from model.ngspice import xschem_subcircuit

FIXTURE_BLOCKS = ("input_mirror", "replica_bias", "precharge")
FIGURES = ("f180_khz", "ripple_db", "i0_ua", "bp_f0_khz", "bp_peak_khz")
ANALOG_INCLUDE = ".include ../spice/caiman_analog.spice"


def fixture_block(name):
    """A block's xschem netlist as a subcircuit."""
    return xschem_subcircuit(wc.read(f"build/xschem/{name}.spice"))


def deck(header, cells_path):
    cells = cells_path.read_text()
    if wc.subcircuits(cells) & set(FIXTURE_BLOCKS):
        raise wc.BenchError("the cell netlist holds a fixture block; list only the core in the bench's cell key")
    analog = wc.read("spice/caiman_analog.spice")
    level = "\n".join([cells, *(fixture_block(name) for name in FIXTURE_BLOCKS), analog])
    missing = sorted(wc.instantiated(level) - wc.subcircuits(level))
    if missing:
        raise wc.BenchError(f"no subcircuit for {', '.join(missing)}")
    text = wc.without(wc.read("benches/core.sp"), ANALOG_INCLUDE, "benches/core.sp")
    text = text.replace(".include i0_range.inc", f".include {wc.ROOT / 'benches/i0_range.inc'}")
    title, rest = text.split("\n", 1)
    return f"{title}\n.include {header}\n{level}\n{rest}"


def main():
    try:
        folder, header, cells = wc.environment()
        log = wc.run(folder, "core", deck(header, cells))
        values = {name: wc.number(log, name) for name in FIGURES}
        for name, value in values.items():
            if not math.isfinite(value):
                raise wc.BenchError(f"{name} is not a finite number")
    except (OSError, wc.BenchError) as error:
        print(f"core.py: error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
