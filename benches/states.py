#!/usr/bin/env python3
"""Operating point of caiman_analog from states held low and high, against the state reached from a power-up."""
import os
import re
import subprocess
import sys
from pathlib import Path

CELLS = ["replica_bias", "input_mirror", "sum_mirror", "precharge"]
CELL_NODES = ["r", "q", "a", "b", "d2", "g", "p4", "ex", "yr", "oh", "ol", "kb"]
REPLICA_NODES = ["rr", "qr", "ar", "br", "d2r", "gr", "p4r", "yrr", "outr"]
STATES = ["n1", "n2"]


class StateError(Exception):
    pass


def nodes():
    names = [f"xdut.{state}" for state in STATES]
    names += [f"xdut.xcore.xgm_{cell}.{node}" for cell in "abc" for node in CELL_NODES]
    names += [f"xdut.xbias.{node}" for node in REPLICA_NODES]
    return names


def circuit(cell_text, folder="build/xschem"):
    parts = [cell_text] + [Path(f"{folder}/{name}.spice").read_text() for name in CELLS]
    text = "\n".join(parts)
    text = re.sub(r"(?m)^\*\*(\.subckt|\.ends)", r"\1", text)
    text = re.sub(r"(?m)^\.end\s*$", "", text)
    core = Path("spice/core.spice").read_text()
    analog = Path("spice/caiman_analog.spice").read_text().replace(".include core.spice", "")
    return text + "\n" + core + "\n" + analog


def deck(header, body, control, pd_source):
    return f"""* operating state
.include {header}
{body}
.include {Path('benches/i0_range.inc').resolve()}
Vdd vdda 0 {{vdd}}
{pd_source}
Vpre pre 0 0
Vpreb pre_b 0 {{vdd}}
Isrc 0 iin dc 10u
Rsrc iin 0 1meg
Csrc iin 0 2p
Ii0 0 i0 {{i0_nom}}
Ri0 i0 0 50meg
Xdut vdda vdda vdda vdda vdda 0 pd pre pre_b iin i0 iout caiman_analog
Vout iout ild 0
XMload ild ild 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.control
set num_threads=1
{control}
.endc
.end
"""


def held(level):
    """Control text for an operating point started with every listed node at level (a {vdd} expression)."""
    return "\n".join([f".nodeset v({node})={level}" for node in nodes()])


def report_lines(names):
    return "\n".join(f'echo "state_{k} = $&v({name})"' for k, name in enumerate(names))


def read_states(text, count):
    values = {}
    for key, value in re.findall(r"^state_(\d+) = (\S+)$", text, re.M):
        try:
            values[int(key)] = float(value)
        except ValueError:
            raise StateError(f"garbled value {value!r} for state {key}") from None
    if sorted(values) != list(range(count)):
        raise StateError(f"{len(values)} of {count} state values read")
    return [values[k] for k in range(count)]


def largest_difference(reference, other):
    if len(reference) != len(other) or not reference:
        raise StateError("state lists differ in length")
    return max(abs(a - b) for a, b in zip(reference, other))


def run(folder, name, text):
    path = folder / f"states_{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"states_{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"(?im)^error", log):
        raise StateError(f"ngspice failed on {path.name}")
    # A failed operating point becomes a transient one and may not be settled, so it fails here.
    if re.search(r"(?i)source stepping failed|transient op", log) and name != "powerup":
        raise StateError(f"{name}: the operating point did not converge")
    return log


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        body = circuit(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
        supply = float(re.search(r"(?m)^\.param vdd=([0-9.]+)", Path(header).read_text())[1])
    except (KeyError, OSError, TypeError) as error:
        print(f"states.py: error: {error}", file=sys.stderr)
        return 1
    names = nodes()
    report = report_lines(names)
    pd_low = "Vpd pd 0 0"

    # Power-up: supplies ramp over 20 us with PD held, then PD falls and the circuit settles.
    # A 10 us ramp stopped ngspice at slow_cold with a time step too small in power-down.
    powerup = deck(header, body, f"optran 0 0 0 20n 60u 20u\nop\ntran 0.2u 120u uic\n"
                   f"let last = length(time) - 1\n"
                   + "\n".join(f'let s{k} = v({name})[last]\necho "state_{k} = $&s{k}"' for k, name in enumerate(names)),
                   "Vpd pd 0 PWL(0 {vdd} 2u {vdd} 2.01u 0)")
    # The transient starts from the power-down operating point, not from zero.
    powerup = powerup.replace("tran 0.2u 120u uic", "tran 0.2u 120u")
    try:
        reached = read_states(run(folder, "powerup", powerup), len(names))
        low = read_states(run(folder, "low", deck(header, body + "\n" + held("0.3"), "op\n" + report, pd_low)), len(names))
        high = read_states(run(folder, "high", deck(header, body + "\n" + held(f"{supply - 0.3:.3f}"), "op\n" + report, pd_low)), len(names))
    except (OSError, StateError) as error:
        print(f"states.py: error: {error}", file=sys.stderr)
        return 1

    count = len(STATES)
    print(f"n1_powerup = {reached[0]:.4f}")
    print(f"n2_powerup = {reached[1]:.4f}")
    print(f"state_low_mv = {1e3 * largest_difference(reached[:count], low[:count]):.2f}")
    print(f"state_high_mv = {1e3 * largest_difference(reached[:count], high[:count]):.2f}")
    print(f"node_low_mv = {1e3 * largest_difference(reached, low):.2f}")
    print(f"node_high_mv = {1e3 * largest_difference(reached, high):.2f}")
    print(f"held_mv = {1e3 * largest_difference(low[:count], high[:count]):.2f}")
    print(f"held_node_mv = {1e3 * largest_difference(low, high):.2f}")
    print(f"state_mv = {1e3 * max(largest_difference(reached[:count], low[:count]), largest_difference(reached[:count], high[:count])):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
