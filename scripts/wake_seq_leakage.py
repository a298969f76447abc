#!/usr/bin/env python3
"""Power-down leakage of the routed wake_seq from the kit's Liberty data."""

import argparse
import os
import re
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DEF = "build/flow/orfs/results/sky130hd/wake_seq/base/6_final.def"
CORNERS = [
    ("fast_hot", "sky130_fd_sc_hd__ff_100C_1v95.lib"),
    ("typical", "sky130_fd_sc_hd__tt_025C_1v80.lib"),
]
SUPPLY_PIN = "VPWR"
POWER_UNITS = {"mW": 1e-3, "uW": 1e-6, "nW": 1e-9, "pW": 1e-12, "fW": 1e-15}


class LeakageError(Exception):
    pass


# Liberty

NAME = r"[A-Za-z_][\w.]*"
ARGS = r'(?:"[^"]*"|[^()"])*'
TOKEN = re.compile(
    rf'\s*(?:(?P<group>{NAME})\s*\((?P<group_args>{ARGS})\)\s*\{{'
    rf'|(?P<close>\}})'
    rf'|(?P<complex>{NAME})\s*\((?P<complex_args>{ARGS})\)\s*;'
    rf'|(?P<simple>{NAME})\s*:\s*(?P<value>"[^"]*"|[^;\n]*?)\s*;)'
)


def unquote(text):
    return text.strip().strip('"')


def number(text, where):
    try:
        return float(unquote(text))
    except ValueError:
        raise LeakageError(f"{where}: cannot read {text.strip()!r}") from None


def read_liberty(path):
    """Library's leakage figures in watts and its supply in volts.

    Returns (supply, cells), where cells maps each cell name to its
    cell_leakage_power and the largest of its state-dependent leakage_power
    values (the former where it has none)."""
    path = Path(path)
    if not path.is_file():
        raise LeakageError(f"missing Liberty file {path}")
    text = re.sub(r"/\*.*?\*/", "", path.read_text(errors="replace"), flags=re.S)
    text = text.replace("\\\n", " ")

    stack = []
    unit = None
    supply = None
    cells = {}
    cell = None
    position = 0
    end = len(text.rstrip())
    while position < end:
        match = TOKEN.match(text, position)
        if not match:
            start = len(text) - len(text[position:].lstrip())
            line = text.count("\n", 0, start) + 1
            raise LeakageError(f"{path.name}: garbled near line {line}")
        position = match.end()
        where = f"{path.name}, {'/'.join(stack) or 'top'}"

        if match["group"]:
            group = match["group"]
            if not stack and group != "library":
                raise LeakageError(f"{path.name}: {group} group outside a library")
            if stack == ["library"] and group == "cell":
                cell = unquote(match["group_args"])
                if cell in cells:
                    raise LeakageError(f"{path.name}: cell {cell} given twice")
                cells[cell] = {"default": None, "states": []}
            stack.append(group)
        elif match["close"]:
            if not stack:
                raise LeakageError(f"{path.name}: unbalanced brace")
            stack.pop()
            if stack == ["library"]:
                cell = None
        elif match["complex"]:
            if stack == ["library"] and match["complex"] == "voltage_map":
                pin, _, volts = match["complex_args"].partition(",")
                if unquote(pin) == SUPPLY_PIN:
                    supply = number(volts, where)
        else:
            name, value = match["simple"], match["value"]
            if stack == ["library"] and name == "leakage_power_unit":
                unit_match = re.fullmatch(r"(\d*\.?\d*)\s*([mupnf]W)", unquote(value))
                if not unit_match:
                    raise LeakageError(f"{path.name}: unknown leakage_power_unit {value}")
                unit = float(unit_match[1] or 1) * POWER_UNITS[unit_match[2]]
            elif stack == ["library", "cell"] and name == "cell_leakage_power":
                cells[cell]["default"] = number(value, where)
            elif stack == ["library", "cell", "leakage_power"] and name == "value":
                cells[cell]["states"].append(number(value, where))

    if stack:
        raise LeakageError(f"{path.name}: {len(stack)} group(s) left open at the end")
    if not cells:
        raise LeakageError(f"{path.name}: no cell")
    if unit is None:
        raise LeakageError(f"{path.name}: no leakage_power_unit")
    if supply is None:
        raise LeakageError(f"{path.name}: no voltage_map for {SUPPLY_PIN}")

    leakage = {}
    for name, figures in cells.items():
        if figures["default"] is None:
            raise LeakageError(f"{path.name}: cell {name} has no cell_leakage_power")
        worst = max(figures["states"], default=figures["default"])
        leakage[name] = (figures["default"] * unit, worst * unit)
    return supply, leakage


# Cells of the layout

def read_def_cells(path):
    """Count of each master in the COMPONENTS section of a DEF."""
    path = Path(path)
    if not path.is_file():
        raise LeakageError(f"missing DEF {path}")
    text = path.read_text(errors="replace")
    section = re.search(r"^COMPONENTS (\d+) ;\n(.*?)^END COMPONENTS", text, re.M | re.S)
    if not section:
        raise LeakageError(f"{path.name}: no COMPONENTS section")
    declared = int(section[1])
    entries = [entry.strip() for entry in section[2].split(";") if entry.strip()]
    masters = Counter()
    for entry in entries:
        fields = entry.split()
        if len(fields) < 3 or fields[0] != "-":
            raise LeakageError(f"{path.name}: garbled component {entry[:60]!r}")
        masters[fields[2]] += 1
    if sum(masters.values()) != declared:
        raise LeakageError(f"{path.name}: {sum(masters.values())} components against {declared} declared")
    return masters


def empty_subcircuits(spice_path, names):
    """The names among these whose subcircuit in the kit's SPICE holds no device."""
    if not Path(spice_path).is_file():
        raise LeakageError(f"missing kit SPICE {spice_path}")
    text = Path(spice_path).read_text(errors="replace")
    empty = set()
    for name in names:
        body = re.search(rf"^\.subckt {re.escape(name)}\b[^\n]*\n(.*?)^\.ends", text, re.M | re.S | re.I)
        if body is None:
            continue
        devices = [line for line in body[1].splitlines()
                   if line.strip() and line.lstrip()[0] not in "*.+"]
        if not devices:
            empty.add(name)
    return empty


# Sum

def total_leakage(masters, leakage, without_devices):
    """Default and largest-state leakage of the whole cell list, in watts."""
    default = worst = 0.0
    for master, count in masters.items():
        if master in leakage:
            default += count * leakage[master][0]
            worst += count * leakage[master][1]
        elif master not in without_devices:
            raise LeakageError(f"cell {master} is in neither the Liberty nor the kit's SPICE as an empty cell")
    return default, worst


def report(def_path, lib_dir, spice_path, corners):
    masters = read_def_cells(def_path)
    missing = set(masters)
    results = []
    for corner, name in corners:
        supply, leakage = read_liberty(Path(lib_dir) / name)
        missing -= set(leakage)
        results.append((corner, name, supply, leakage))
    without_devices = empty_subcircuits(spice_path, missing)

    lines = [
        "Cells of the routed layout (COMPONENTS of 6_final.def), fill and taps included.",
        f"Fill and tap cells without a Liberty entry have an empty subcircuit in {Path(spice_path).name} and count as zero.",
        "Leakage is each cell's cell_leakage_power, the Liberty's default over its states; the bound takes",
        "every cell at its leakiest state. Current is power over the Liberty's VPWR.",
        "The kit has no 85 C view, so the fast corner is read at 100 C and 1.95 V, which overstates it.",
        "",
        "| cell | count |",
        "|---|---|",
    ]
    lines += [f"| {master} | {count} |" for master, count in sorted(masters.items())]
    lines += [f"| total | {sum(masters.values())} |", "",
              "| corner | Liberty | VPWR (V) | leakage (pW) | current (nA) | bound (pW) | bound (nA) |",
              "|---|---|---|---|---|---|---|"]
    for corner, name, supply, leakage in results:
        default, worst = total_leakage(masters, leakage, without_devices)
        lines.append(f"| {corner} | {name} | {supply:.2f} | {default * 1e12:.1f} | {default / supply * 1e9:.4f}"
                     f" | {worst * 1e12:.1f} | {worst / supply * 1e9:.4f} |")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("def_path", nargs="?", default=FLOW_DEF)
    parser.add_argument("--output", default="runs/wake_seq_leakage.txt")
    args = parser.parse_args()

    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    try:
        lines = report(args.def_path, kit / "lib", kit / "spice" / "sky130_fd_sc_hd.spice", CORNERS)
    except LeakageError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    command = f"# make leakage: python3 scripts/wake_seq_leakage.py {args.def_path}"
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text("\n".join([command, ""] + lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
