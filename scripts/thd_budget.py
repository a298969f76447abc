#!/usr/bin/env python3
"""Run the THD budget benches at each corner and write the budget by path."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import thd_paths  # noqa: E402
from measure import MeasureError  # noqa: E402

CONFIG = "runs/thd_budget.toml"
CORNERS = ["fast_hot", "typical", "slow_cold"]
PATH_BENCHES = ["budget_input", "budget_cell", "budget_mirror"]
FIGURE = re.compile(r"^([a-z0-9_]+) ?= ?([-+0-9.eE]+)\s*$", re.M)

# own HD2 of each path at 5, 50 and 100 kHz: label, run prefix, port
OWN = [
    ("GM_a output into node 1", "cell_a", "out"),
    ("GM_b output into its turn-round", "cell_b", "out"),
    ("GM_c output into its turn-round", "cell_c", "out"),
    ("GM_b input current", "cell_b", "in"),
    ("input mirror, node-2 copy", "input", "in_n2"),
    ("input mirror, sum copy", "input", "in_sum"),
    ("direct input path at the output", "input", "iout"),
    ("GM_b turn-round, clean current", "mirror_b", "n2"),
    ("GM_c turn-round into node 2, clean current", "mirror_c", "n2"),
    ("GM_c sum copies and output copy, clean current", "mirror_c", "iout"),
    ("output copy, clean current into the sum", "mirror_s", "iout"),
]


def simulate(commands, benches, corner, out, extra=()):
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corner, "-j", "2", "--out", out, *extra]
    commands.append(" ".join(command))
    print(commands[-1], flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"{' '.join(command)} exited {result.returncode}\n{result.stdout[-2000:]}"
                           f"{result.stderr[-2000:]}")
    values = {}
    for bench in benches:
        folders = sorted(Path(out, "spec", bench).glob(f"{corner}*"))
        if len(folders) != 1:
            raise MeasureError(f"{out}: {len(folders)} run folders for {bench} at {corner}")
        logs = [folders[0] / name for name in ("run.log", "post.log")]
        found = {}
        for log in logs:
            if not log.is_file():
                raise MeasureError(f"{log} is missing")
            found.update((name, float(value)) for name, value in FIGURE.findall(log.read_text()))
        if not found:
            raise MeasureError(f"{bench} at {corner} printed no figures")
        values.update(found)
    return values


def own_hd2(paths, run, port, tone):
    name = f"{run}_{tone}_{port}"
    return 20 * np.log10(paths[f"{name}_h2_pa"] * 1e-3 / paths[f"{name}_h1_na"])


def corner_text(corner, refer, paths):
    lines = [f"## {corner}, I0 = {refer['i0_ua']:.4f} uA", ""]
    for tone, label in (("50e3", "50 kHz"), ("100e3", "100 kHz")):
        rows, whole, fundamental = thd_paths.budget(refer, paths, tone)
        total = sum(value for _, _, value in rows)
        lines += [f"{label} tone, 4 uA peak: output fundamental {fundamental * 1e6:.3f} uA, "
                  f"thd bench reading {refer[f'tone_{tone}_thd_db']:.2f} dB", "",
                  f"| Path | Node | H2 at the output (nA) | Phase (deg) | dBc |",
                  "|---|---|---|---|---|"]
        for path, node, value in rows + [("sum of the rows", "", total), ("whole filter", "", whole)]:
            lines.append(f"| {path} | {node} | {abs(value) * 1e9:.2f} | "
                         f"{np.degrees(np.angle(value)):.1f} | {thd_paths.dbc(value, fundamental):.1f} |")
        lines.append("")
    lines += ["Own HD2 of each path (dBc of its own fundamental), cells at 0.1 V peak, clean currents "
              "at 1 uA peak, the input at 4 uA peak", "",
              "| Path | 5 kHz | 50 kHz | 100 kHz |", "|---|---|---|---|"]
    for label, run, port in OWN:
        cells = " | ".join(f"{own_hd2(paths, run, port, tone):.1f}" for tone in ("5e3", "50e3", "100e3"))
        lines.append(f"| {label} | {cells} |")
    quarter = 20 * np.log10(paths["cell_b_50e3_out_h2_pa"] / paths["cell_b_50e3_half_out_h2_pa"])
    lines += ["", f"GM_b output H2 from 0.1 V against 0.05 V peak at 50 kHz: {quarter:+.2f} dB "
              "(12.04 dB for a square law)", ""]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners, with commas between them")
    parser.add_argument("--out", default="build/thd_budget", help="folder for the signoff runs")
    parser.add_argument("--record", default="runs/thd_budget.txt", help="budget file to write")
    arguments = parser.parse_args()

    commands, sections = [], []
    try:
        for corner in arguments.corners.split(","):
            refer = simulate(commands, ["budget_refer"], corner, f"{arguments.out}/{corner}/refer")
            at = f"i0_set={refer['i0_ua'] * 1e-6:.6g}"
            paths = simulate(commands, PATH_BENCHES, corner, f"{arguments.out}/{corner}/paths", ["--at", at])
            sections += corner_text(corner, refer, paths)
    except (MeasureError, KeyError) as error:
        print(f"thd_budget.py: error: {error}", file=sys.stderr)
        return 1

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    head = [f"# make thd-budget, on commit {commit}"] + [f"# {command}" for command in commands]
    notes = ["",
             "Each row is a path's own second harmonic, scaled to the drive that it sees in the filter",
             "and carried to the output by the AC transfer from its node at twice the tone. Phases are",
             "against the input tone, so the rows add as phasors to the whole filter's harmonic. The sum",
             "copies and the output copy share the sum node's swing, so only their sum is firm.", ""]
    Path(arguments.record).write_text("\n".join(head + notes + sections))
    print(f"wrote {arguments.record}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
