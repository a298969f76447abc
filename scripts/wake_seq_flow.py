#!/usr/bin/env python3
"""Stock OpenROAD flow of wake_seq, then its slack at each library corner and its violations."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "wake_seq" / "config.mk"
SDC = ROOT / "flow" / "wake_seq" / "constraint.sdc"
STA_SCRIPT = ROOT / "scripts" / "wake_seq_sta.tcl"
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
NUM_CORES = 1


class FlowError(Exception):
    pass


# Report parsers

def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def parse_number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: cannot read {text!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: {text} is no timed slack")
    return value


def parse_worst_slack(text):
    """Setup and hold slack in ns from report_worst_slack -max and -min, in any order."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("worst slack"):
            continue
        match = re.fullmatch(r"worst slack (max|min) (\S+)", line.strip())
        if not match:
            raise FlowError(f"garbled slack line {line!r}")
        kind, value = match.groups()
        if kind in found:
            raise FlowError(f"two 'worst slack {kind}' lines")
        found[kind] = parse_number(value, f"worst slack {kind}")
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"no 'worst slack {kind}' line")
    return found["max"], found["min"]


def parse_route_violations(text):
    """Detailed-route violations left after the last iteration (DRT-0199)."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", text, re.M)
    if not counts:
        raise FlowError("no DRT-0199 violation count in the route log")
    if not counts[-1].isdigit():
        raise FlowError(f"garbled violation count {counts[-1]!r}")
    return int(counts[-1])


def parse_antenna_violations(text):
    """Nets that break the antenna rule at the last check_antennas (ANT-0002)."""
    counts = re.findall(r"^\[INFO ANT-0002\] Found (\S+) net violations\.$", text, re.M)
    if not counts:
        raise FlowError("no ANT-0002 antenna count in the route log")
    if not counts[-1].isdigit():
        raise FlowError(f"garbled antenna count {counts[-1]!r}")
    return int(counts[-1])


def parse_drc_count(text):
    """Markers in KLayout's DRC database, as ORFS counts them into 6_drc_count.rpt."""
    lines = text.split()
    if len(lines) != 1 or not lines[0].isdigit():
        raise FlowError(f"garbled DRC count {text.strip()!r}")
    return int(lines[0])


def parse_metrics(text):
    """Core area and cell figures of the final report's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"garbled metrics: {error}") from None
    keys = {
        "core_area_um2": "finish__design__core__area",
        "cell_area_um2": "finish__design__instance__area",
        "cells": "finish__design__instance__count",
        "fill_cells": "finish__design__instance__count__class:fill_cell",
        "tap_cells": "finish__design__instance__count__class:tap_cell",
    }
    summary = {}
    for name, key in keys.items():
        if not isinstance(metrics.get(key), (int, float)):
            raise FlowError(f"metrics lack {key}")
        summary[name] = metrics[key]
    return summary


# Flow

def run_logged(command, log, env=None):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=ROOT)
    if result.returncode != 0:
        raise FlowError(f"{' '.join(map(str, command))} exited with {result.returncode}, see {log}")


def run_flow(run_dir):
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not pdk_root:
        raise FlowError("FLOW_HOME and PDK_ROOT must be set")

    # A fresh work folder, so that make never takes a stale stage
    work = run_dir / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"NUM_CORES={NUM_CORES}"]
    run_logged(make + ["finish"], run_dir / "flow.log")

    # The flow's own KLayout DRC of 6_final.gds; its LVS fails as installed
    run_logged(make + ["drc"], run_dir / "drc.log")

    part = Path("sky130hd") / "wake_seq" / "base"
    results = work / "results" / part
    for name in ("6_final.odb", "6_final.gds", "6_final.spef", "6_final.def"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")
    return work, results, work / "logs" / part, work / "reports" / part


def time_corner(run_dir, results, corner):
    env = dict(os.environ,
               WAKE_SEQ_ODB=str(results / "6_final.odb"),
               WAKE_SEQ_SPEF=str(results / "6_final.spef"),
               WAKE_SEQ_SDC=str(SDC),
               WAKE_SEQ_LIB=str(Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref"
                                / "sky130_fd_sc_hd" / "lib" / LIBERTY[corner]))
    log = run_dir / f"sta_{corner}.log"
    run_logged(["openroad", "-exit", "-no_init", "-threads", "1", str(STA_SCRIPT)], log, env)
    return parse_worst_slack(read_report(log))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", nargs="?", default=os.environ.get("SIGNOFF_DIR", "build/flow"))
    args = parser.parse_args()
    run_dir = Path(args.run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)

    try:
        work, results, logs, reports = run_flow(run_dir)

        slack = {}
        summary = []
        for corner in ("slow", "fast"):
            setup, hold = time_corner(run_dir, results, corner)
            slack[corner] = min(setup, hold)
            summary.append(f"{corner} ({LIBERTY[corner]}): setup {setup} ns, hold {hold} ns")

        route_log = read_report(logs / "5_2_route.log")
        drt = parse_route_violations(route_log)
        antenna = parse_antenna_violations(route_log)
        drc = parse_drc_count(read_report(reports / "6_drc_count.rpt"))
        summary.append(f"detailed route {drt}, antenna nets {antenna}, KLayout DRC {drc}")

        metrics = parse_metrics(read_report(logs / "6_report.json"))
        summary += [f"{name} {value}" for name, value in metrics.items()]
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    (run_dir / "flow_summary.txt").write_text("\n".join(summary) + "\n")
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")
    print(f"route_violations = {drt + antenna + drc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
