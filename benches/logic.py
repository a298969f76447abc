#!/usr/bin/env python3
"""Sequencer bench: wake_seq against its reference model in Icarus, on the RTL and on the gate-level netlist."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ["benches/wake_seq_tb.sv", "benches/wake_seq_model.sv"]
RTL = ["rtl/wake_clock_gate.sv", "rtl/wake_seq.sv"]
TOP = "rtl/wake_seq.sv"
PARAMETERS = ("PRECHARGE_CYCLES", "READY_CYCLES")
NETLIST = "build/wake_seq/wake_seq.v"
CELL_MODELS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
CELL_FILES = ["primitives.v", "sky130_fd_sc_hd.v"]
CELL_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]

# Each build is a view and a (PRECHARGE_CYCLES, READY_CYCLES) set. None takes the
# defaults of the RTL, the only set the netlist is synthesised at.
BUILDS = {"rtl_default": ("rtl", None), "rtl_1_2": ("rtl", (1, 2)), "rtl_3_5": ("rtl", (3, 5)),
          "gates_default": ("gates", None)}
RESETS = {"clock_running": [], "clock_unknown": ["+clock_unknown"]}
CASES = ["release_then_ready", "pd_asynchronous", "pd_during_count", "pd_near_clock_edge",
         "clock_stopped", "short_pd_pulse", "random_sequence"]

# A run is allowed far more than it needs (well under a second), so that a hang fails
RUN_TIMEOUT_S = 600

CASE_LINE = re.compile(r"CASE (\w+) checks (\d+) failures (\d+)")
FAIL_LINE = re.compile(r"FAIL (\w+) at [\d.]+ ns: .+")
SUMMARY_LINE = re.compile(r"SUMMARY cases (\d+) checks (\d+) failures (\d+)")
FINISH_LINE = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")


class BenchError(Exception):
    pass


def rtl_defaults(path=None):
    """Default (PRECHARGE_CYCLES, READY_CYCLES) of the RTL."""
    path = Path(path or ROOT / TOP)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    text = path.read_text()
    values = []
    for name in PARAMETERS:
        found = re.findall(rf"\bparameter\s+int\s+{name}\s*=\s*(\d+)\s*[,)]", text)
        if len(found) != 1:
            raise BenchError(f"{path.name}: {len(found)} defaults of {name}, expected one")
        values.append(int(found[0]))
    return tuple(values)


def read_log(text, reset_case):
    """Return (checks, failures) of one simulation log, or raise BenchError if the log is not whole."""
    cases, fails, summaries, finished = {}, [], [], False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if finished:
            raise BenchError(f"line {number} comes after $finish: {line!r}")
        if match := CASE_LINE.fullmatch(line):
            if match[1] in cases:
                raise BenchError(f"case {match[1]} is reported twice")
            cases[match[1]] = (int(match[2]), int(match[3]))
        elif match := FAIL_LINE.fullmatch(line):
            fails.append(match[1])
        elif match := SUMMARY_LINE.fullmatch(line):
            summaries.append(tuple(map(int, match.groups())))
        elif FINISH_LINE.fullmatch(line):
            finished = True
        else:
            raise BenchError(f"line {number} is not a line of the testbench: {line!r}")

    if len(summaries) != 1:
        raise BenchError(f"{len(summaries)} summary lines, expected one: the simulation did not finish")
    if not finished:
        raise BenchError("no $finish: the simulation did not finish")
    case_count, checks, failures = summaries[0]
    missing = [name for name in [reset_case] + CASES if name not in cases]
    if missing:
        raise BenchError(f"cases missing from the log: {', '.join(missing)}")
    if case_count != len(cases):
        raise BenchError(f"the summary counts {case_count} cases, the log has {len(cases)}")
    if checks != sum(count for count, _ in cases.values()):
        raise BenchError(f"the summary counts {checks} checks, the cases add up to another number")
    if not failures == len(fails) == sum(failed for _, failed in cases.values()):
        raise BenchError(f"the summary counts {failures} failures, the log has {len(fails)} FAIL lines")
    if idle := [name for name, (count, _) in cases.items() if count == 0]:
        raise BenchError(f"cases with no check: {', '.join(idle)}")
    return checks, failures


def read_log_file(path, reset_case):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return read_log(path.read_text(errors="replace"), reset_case)


def run_tool(command, log, timeout=None):
    """Run a tool with its output in log, and raise BenchError unless it exits with 0."""
    try:
        with open(log, "w") as stream:
            done = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} did not finish in {timeout} s; see {log}") from None
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exited with {done.returncode}; see {log}")


def sources(view):
    if view == "rtl":
        return [], BENCH + RTL
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    models = [Path(pdk_root) / CELL_MODELS / name for name in CELL_FILES]
    netlist = ROOT / NETLIST
    for path in models + [netlist]:
        if not path.is_file():
            raise BenchError(f"{path} is missing" + " (make wake_seq)" * (path == netlist))
    if any((ROOT / name).stat().st_mtime > netlist.stat().st_mtime for name in RTL):
        raise BenchError(f"{NETLIST} is older than the RTL (make wake_seq)")
    return ["-DGATE_LEVEL"] + CELL_DEFINES, BENCH + [NETLIST] + [str(path) for path in models]


def build_parameters(name):
    view, values = BUILDS[name]
    return dict(zip(PARAMETERS, values or rtl_defaults()))


def compile_bench(name, folder):
    view, _ = BUILDS[name]
    defines, files = sources(view)
    parameters = [f"-Pwake_seq_tb.{key}={value}" for key, value in build_parameters(name).items()]
    image = folder / f"{name}.vvp"
    log = folder / f"{name}.compile.log"
    run_tool(["iverilog", "-g2012", "-Wall", "-Wno-timescale", *parameters,
              *defines, "-o", str(image), *files], log)
    if view == "rtl" and log.read_text().strip():
        raise BenchError(f"iverilog warned on the RTL; see {log}")
    return image


def run_bench(name, reset, image, folder):
    log = folder / f"{name}_{reset}.log"
    run_tool(["vvp", "-n", str(image), *RESETS[reset]], log, timeout=RUN_TIMEOUT_S)
    return log, read_log_file(log, f"reset_{reset}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR, else build/logic)")
    parser.add_argument("--builds", default=",".join(BUILDS), help="comma-separated subset of " + ", ".join(BUILDS))
    args = parser.parse_args(argv)
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic").resolve()
    builds = args.builds.split(",")

    try:
        if unknown := [name for name in builds if name not in BUILDS]:
            raise BenchError(f"unknown build {', '.join(unknown)}")
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not on PATH")
        folder.mkdir(parents=True, exist_ok=True)

        total = 0
        for name in builds:
            print(f"{name}: " + ", ".join(f"{key} {value}" for key, value in build_parameters(name).items()))
            image = compile_bench(name, folder)
            for reset in RESETS:
                log, (checks, failures) = run_bench(name, reset, image, folder)
                total += failures
                print(f"{name} {reset}: {checks} checks, {failures} failed ({log})")
                shown = [line for line in log.read_text().splitlines() if line.startswith("FAIL")]
                for line in shown[:3]:
                    print(f"  {line}")
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
