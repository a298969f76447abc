#!/usr/bin/env python3
"""Phase margin of the flipped-voltage-follower loops, by Middlebrook's double injection."""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.ngspice import xschem_subcircuit  # noqa: E402

# Each loop is broken at the gate of its FVF sink, named by the sink's drain and gate nets.
LOOPS = [
    ("gm_cell", "q", "g", "q loop and Iz forcing loop of the cell"),
    ("gm_cell", "r", "yr", "r-node FVF of the cell"),
    ("replica_bias", "qr", "gr", "q loop of the replica cell"),
    ("replica_bias", "rr", "yrr", "r-node FVF of the replica cell"),
]


class LoopError(Exception):
    pass


def insert_probe(netlist, subckt, drain, gate):
    """Return the netlist with a probe between net `gate` and the gates of the sink on (drain, gate).

    A drawn sink comes out of the extraction as parallel parts, which share drain, gate and
    source and are broken together. Devices on (drain, gate) with different sources fail.
    """
    lines = netlist.replace("\n+", " ").split("\n")
    inside = False
    hits = []
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == subckt
            continue
        if words[0].lower().startswith(".ends"):
            inside = False
            continue
        if inside and words[0][0] in "Xx" and len(words) > 5 and words[1] == drain and words[2] == gate:
            hits.append(index)
    sources = {lines[index].split()[3] for index in hits}
    if not hits or len(sources) != 1:
        raise LoopError(f"{subckt}: {len(hits)} devices with drain {drain} and gate {gate} "
                        f"on {len(sources)} sources, expected one sink")
    for index in hits:
        words = lines[index].split()
        words[2] = gate + "_brk"
        lines[index] = " ".join(words)
    probe = [f"Vbrk {gate} {gate}_brk dc 0 ac {{vinj}}",
             f"Ibrk 0 {gate} dc 0 ac {{iinj}}"]
    return "\n".join(lines[:hits[0] + 1] + probe + lines[hits[0] + 1:])


def loop_gain(v_driver, v_load, i_series, i_injected=1.0):
    """Loop gain from the two injections.

    v_driver, v_load: node voltages on either side of the series source, with 1 V injected.
    i_series: current through the series source (driver side to load side), with i_injected
    injected into the driver side and the series source at 0 V.
    """
    voltage_gain = -np.asarray(v_driver) / np.asarray(v_load)
    i_driver = np.asarray(i_series) - i_injected
    current_gain = -i_driver / np.asarray(i_series)
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def phase_margin(frequency, gain):
    """Unity-gain frequency and phase margin in degrees; the first downward crossing of |T| = 1 counts."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0):
        raise LoopError("frequency points missing or not increasing")
    if not np.all(np.isfinite(gain)):
        raise LoopError("loop gain has non-finite points")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise LoopError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, no unity crossing to judge")
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * math.pi * round(phase[0] / (2 * math.pi))
    # An integrating loop already reads near -90 degrees at the first point.
    if abs(phase[0]) > math.radians(120):
        raise LoopError(f"loop gain at {frequency[0]:.3g} Hz has phase {math.degrees(phase[0]):.0f} deg, not a negative-feedback loop")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise LoopError("loop gain stays above 1 over the whole sweep")
    k = below[0]
    share = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    log_f = math.log(frequency[k - 1]) + share * (math.log(frequency[k]) - math.log(frequency[k - 1]))
    crossing_phase = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return math.exp(log_f), 180 + math.degrees(crossing_phase)


def worst_margin(results):
    """Least phase margin of (margin, ugf, tag) results."""
    if not results:
        raise LoopError("no loop was judged")
    return min(margin for margin, _, _ in results)


def read_columns(path, count):
    """Rows of an ngspice wrdata file: (scale, value) for each of count vectors."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * count:
            raise LoopError(f"{path}:{number}: {len(fields)} columns, expected {2 * count}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise LoopError(f"{path}:{number}: {error}") from None
    if len(rows) < 3:
        raise LoopError(f"{path}: {len(rows)} rows")
    data = np.array(rows)
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def bench_deck(header, cells, replica, i0, probe_path, data):
    return f"""* loop probe, {probe_path}
.include {header}
.param vinj=1 iinj=0
{cells}
{replica}

Vdd vdda 0 {{vdd}}
Vpd pd 0 0
Vpreb pre_b 0 0
Ii0 0 i0 {i0}
Isrc 0 iin 10u
Xin 0 pd_b iin n2 sum vcn input_mirror
Vn2 n2 0 1.1
Vsum sum 0 1.1
Xbias vdda 0 pd pd_b pre_b i0 iin io_a io_b io_c it1 it_sum is vpre vbn vbp vcn vcp vct replica_bias
Vb io_b 0 1.0
Vc io_c 0 1.0
Vt1 it1 0 1.1
Vts it_sum 0 1.1
Vis is 0 1.1
Xgm vdda 0 pd pd_b io_a vpre out vbn vbp vcn vcp gm_cell
Vo out 0 1.1

.control
set num_threads=1
ac dec 20 1e-6 1g
let vd_re = real(v({probe_path}))
let vd_im = imag(v({probe_path}))
let vl_re = real(v({probe_path}_brk))
let vl_im = imag(v({probe_path}_brk))
wrdata {data}_v.txt vd_re vd_im vl_re vl_im
alterparam vinj=0
alterparam iinj=1
reset
ac dec 20 1e-6 1g
let is_re = real(i(v.{probe_path.rsplit('.', 1)[0]}.vbrk))
let is_im = imag(i(v.{probe_path.rsplit('.', 1)[0]}.vbrk))
wrdata {data}_i.txt is_re is_im
.endc
.end
"""


def run_loop(folder, header, cell_text, replica_text, subckt, drain, gate, i0, tag):
    cells, replica = cell_text, replica_text
    if subckt == "gm_cell":
        cells = insert_probe(cells, subckt, drain, gate)
        path = f"xgm.{gate}"
    else:
        replica = insert_probe(replica, subckt, drain, gate)
        path = f"xbias.{gate}"
    deck = folder / f"loop_{tag}.sp"
    deck.write_text(bench_deck(header, cells, replica, i0, path, f"loop_{tag}"))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"loop_{tag}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"(?im)^error", result.stdout + result.stderr):
        raise LoopError(f"ngspice failed on {deck.name}, see loop_{tag}.log")
    frequency, (vd_re, vd_im, vl_re, vl_im) = read_columns(folder / f"loop_{tag}_v.txt", 4)
    frequency_i, (is_re, is_im) = read_columns(folder / f"loop_{tag}_i.txt", 2)
    if len(frequency) != len(frequency_i) or np.any(frequency != frequency_i):
        raise LoopError(f"loop_{tag}: the two sweeps differ")
    gain = loop_gain(vd_re + 1j * vd_im, vl_re + 1j * vl_im, is_re + 1j * is_im)
    return phase_margin(frequency, gain)


def range_values(path):
    text = Path(path).read_text()
    values = {}
    for name in ("i0_lo", "i0_nom", "i0_hi"):
        match = re.search(rf"\b{name}=([0-9.eE+-]+)u\b", text)
        if not match:
            raise LoopError(f"{path}: no {name}")
        values[name] = float(match[1]) * 1e-6
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--replica", default="build/xschem/replica_bias.spice")
    parser.add_argument("--input-mirror", default="build/xschem/input_mirror.spice")
    parser.add_argument("--range", default="benches/i0_range.inc")
    args = parser.parse_args()
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        cell_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        replica_text = xschem_subcircuit("\n".join(Path(path).read_text() for path in (args.replica, args.input_mirror)))
        currents = range_values(args.range)
    except (KeyError, OSError, LoopError) as error:
        print(f"loop.py: error: {error}", file=sys.stderr)
        return 1

    results, failures = [], []
    for name, i0 in currents.items():
        for subckt, drain, gate, _ in LOOPS:
            tag = f"{gate}_{name}"
            try:
                ugf, margin = run_loop(folder, header, cell_text, replica_text, subckt, drain, gate, i0, tag)
            except (OSError, LoopError) as error:
                failures.append(f"{tag}: {error}")
                continue
            results.append((margin, ugf, tag))
            print(f"pm_{tag}_deg = {margin:.2f}")
            print(f"ugf_{tag}_mhz = {ugf / 1e6:.4g}")

    # A loop that could not be judged leaves the least margin unknown.
    if failures:
        for failure in failures:
            print(f"loop.py: error: {failure}", file=sys.stderr)
        return 1
    print(f"pm_deg = {worst_margin(results):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
