#!/usr/bin/env python3
"""Voltage budget of the cells, the replica and the sources into n1 and n2 at one end of the I0 range."""
import argparse
import json
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from model.ngspice import OutputError, SimulationError, read_figures, read_table, run_batch  # noqa: E402
import whole_circuit  # noqa: E402

# Five steps to every 10% mark keep each step under 2%.
STEP = 1.1 ** (1 / 5)
MARK_STEPS = 5
TONE_PEAK = 4e-6
PERIODS = 10
KEPT_PERIODS = 3
POINTS_PER_PERIOD = 200

# The slow corner is judged at the top of the range, the fast one at the bottom.
RANGE_END = {"ss": "hi", "tt": "hi", "ff": "lo"}

PARAMS = ("vgs", "vds", "vdsat", "id")

# probed devices by schematic name; a vectored name stands for all its units
CELL_DEVICES = """ME SE M1 PX1 PX2 PA1 PA2 KA PI1 PI2 PB1 PB2 M3 M2 M4 K4 P41 P42 P4C1 P4C2 P4D MLD MLB
                  MLS MQ PBF MRF MRS MKB MKS PXO KXO PIO KP KN MO1 MO2""".split()
REPLICA_DEVICES = """M1R M2R M3R M4R MOR1 MOR2 MLSR MLBR MLDR MQR MRFR MRSR MPAR1 MPAR2 PIR1 PIR2 PBR1
                     PBR2 PIOR MPARH P4R1 P4R2 P4CR1 P4CR2 P4DR MPBF MPT MPT2 KT2""".split()
BIAS_DEVICES = """MZ MZA SZA MZB SZB MZC SZC MZR SZR MR SR MPD MPNR MNR MPCN MNCN1 MNCN2 MRP SRP
                  MPCP MPTC NTD NTC PT1 PT2 PT3 PT4 PCTK""".split()
SOURCE_DEVICES = [("replica_bias", "MPT1"), ("replica_bias", "KT1"), ("sum_mirror", "PBC"),
                  ("sum_mirror", "KB"), ("replica_bias", "MPIS"), ("replica_bias", "KIS"),
                  ("sum_mirror", "NN2A"), ("sum_mirror", "NN2B"), ("sum_mirror", "KC"),
                  ("input_mirror", "MN"), ("input_mirror", "SN"), ("input_mirror", "KN")]
LOAD_DEVICES = "PB KPB PC KPC PCC KPCC NCA NCB".split()

# Series switches are on while the filter runs and sit in triode, so they count in no least headroom;
# so do the turn-round units of the vct stack, which work in triode by design.
SWITCHES = {"SE", "SZA", "SZB", "SZC", "SZR", "SR", "SRP", "SN", "PT1", "PT2", "PT3", "PT4"}

KINDS = {"cells": ("GM_a", "GM_b", "GM_c"), "replica and bias": ("replica", "bias"),
         "sources and loads": ("src", "load")}

BLOCK_PATHS = {"replica_bias": "xdut.xbias", "sum_mirror": "xdut.xcore.xsum", "input_mirror": "xdut.xin"}

# each cell: instance path, the state it reads, its output node
CELLS = {
    "GM_a": ("xdut.xcore.xgm_a", "xdut.n2", "xdut.n1"),
    "GM_b": ("xdut.xcore.xgm_b", "xdut.n1", "xdut.xcore.b_out"),
    "GM_c": ("xdut.xcore.xgm_c", "xdut.n2", "xdut.xcore.c_out"),
}
CELL_NODES = "r q a ak b d2 g p4 p4k ex oh oxk ol kb yr".split()
REPLICA_NODES = "rr qr ar br d2r gr p4r outr".split()
TOP_NODES = ["vdda", "xdut.n1", "xdut.n2", "xdut.vcn", "xdut.vcp", "xdut.vct", "xdut.vbn", "xdut.vbp",
             "xdut.xcore.b_out", "xdut.xcore.c_out"]
STATES = ["xdut.n1", "xdut.n2"]

# Stacks read as sums that must stay under VDDA or under a node. A ceiling is judged at
# its state's peak in the tone, a floor at the state's trough. Where a cascode's gate line
# sets the drop of the device under it, the stack is written twice: with that device at the
# edge of saturation, and as biased.
CELL_STACKS = [
    ("state on q, under KA and PA (state = q + V_GS(M2))", "q + V_GS(M2) + V_dsat(KA) + V_dsat(PA1) <= VDDA"),
    ("M3 on q, under PB (b = q + V_GS(M3))", "q + V_GS(M3) + V_dsat(PB1) <= VDDA"),
    ("M4 on r, under K4 (p4k = b - V_GS(K4))", "r + V_dsat(M4) + V_GS(K4) <= b"),
    ("K4 under P41 (p4 = VDDA - V_SG(P41))", "p4k + V_dsat(K4) + V_SG(P41) <= VDDA"),
]
SOURCE_STACKS = [
    ("n1 under I_T (MPT1, KT1)", "xdut.n1", "n1 + V_dsat(KT1) + V_dsat(MPT1) <= VDDA"),
    ("n1 under I_T, as biased by vct", "xdut.n1", "n1 + V_dsat(KT1) + V_SD(MPT1) <= VDDA"),
    ("n2 under GM_b's copy (PBC, KB)", "xdut.n2", "n2 + V_dsat(KB) + V_dsat(PBC) <= VDDA"),
    ("n2 under GM_b's copy, as biased by vct", "xdut.n2", "n2 + V_dsat(KB) + V_SD(PBC) <= VDDA"),
    ("n2 under I_S (MPIS, KIS)", "xdut.n2", "n2 + V_dsat(KIS) + V_dsat(MPIS) <= VDDA"),
    ("n2 under I_S, as biased by vcp", "xdut.n2", "n2 + V_dsat(KIS) + V_SD(MPIS) <= VDDA"),
    ("n2 over GM_c's copy (NN2A, KC)", "xdut.n2", "V_dsat(NN2A) + V_dsat(KC) <= n2"),
    ("n2 over GM_c's copy, as biased by vcn", "xdut.n2", "V_DS(NN2A) + V_dsat(KC) <= n2"),
    ("n2 over the input copy (MN, SN, KN)", "xdut.n2", "V_dsat(MN) + V_DS(SN) + V_dsat(KN) <= n2"),
    ("n2 over the input copy, as biased by vcn", "xdut.n2", "V_DS(MN) + V_DS(SN) + V_dsat(KN) <= n2"),
]
MORE_CELL_STACKS = [
    ("M2 on q, under P4C", "q + V_dsat(M2) + V_dsat(P4C1) <= VDDA"),
    ("q loop, MQ and MLS under P4C (d2 = V_GS(MQ) + V_GS(MLS))", "V_GS(MQ) + V_GS(MLS) + V_dsat(P4C1) <= VDDA"),
    ("MQ under q", "V_dsat(MQ) <= q"),
    ("ME on r, under PX", "r + V_dsat(ME) + V_DS(SE) + V_SG(PX1) <= VDDA"),
    ("r follower, MRS under PBF (yr = V_GS(MRS))", "V_GS(MRS) + V_dsat(PBF) <= VDDA"),
    ("MRF on r, under yr", "r + V_dsat(MRF) <= yr"),
    ("MKS on r, under MKB", "r + V_dsat(MKS) + V_SG(MKB) <= VDDA"),
    ("state, KA and PA over a, as biased by kb", "a + V_dsat(KA) + V_SD(PA1) <= VDDA"),
    ("output, KXO and PXO over out", "out + V_dsat(KXO) + V_dsat(PXO) <= VDDA"),
    ("output, KXO and PXO over out, as biased by kb", "out + V_dsat(KXO) + V_SD(PXO) <= VDDA"),
    ("output, KP and PIO over out, as biased by kb", "out + V_dsat(KP) + V_SD(PIO) <= VDDA"),
    ("output, KN and MO under out", "r + V_dsat(MO1) + V_dsat(KN) <= out"),
    ("output, KN and MO under out, as biased by b", "r + V_DS(MO1) + V_dsat(KN) <= out"),
]
REPLICA_STACKS = [
    ("replica state on qr, under MPAR", "qr + V_GS(M2R) + V_dsat(MPAR1) <= VDDA"),
    ("replica M3R on qr, under PBR", "qr + V_GS(M3R) + V_dsat(PBR1) <= VDDA"),
    ("replica M4R on rr, under P4R", "rr + V_dsat(M4R) + V_SG(P4R1) <= VDDA"),
    ("replica MQR under qr", "V_dsat(MQR) <= qr"),
]
TERM = re.compile(r"V_(GS|SG|DS|SD|dsat)\((\w+)\)")
TERM_PARAM = {"GS": "vgs", "SG": "vgs", "DS": "vds", "SD": "vds", "dsat": "vdsat"}

TRANSISTOR = re.compile(r"^[xX](\w+?)(?:\[(\d+)\])?\s+(?:\S+\s+){4}(sky130_fd_pr__[np]fet_\w+)")
VECTORED = re.compile(r"(?m)^(\s*[xX]\w+)\[(\d+)\]")


class BudgetError(Exception):
    pass


@dataclass
class Device:
    """A probed device: its label, its instance path, its model and its units' instance names."""
    label: str
    name: str
    path: str
    model: str
    units: list
    switch: bool

    def vector(self, unit, param):
        return f"@m.{self.path}.{unit}.m{self.model}[{param}]"

    def vectors(self):
        return [self.vector(unit, param) for unit in self.units for param in PARAMS]


# netlist

def plain_names(text):
    """The netlist with vectored instances X[k] renamed X_k, which ngspice can probe."""
    renamed = VECTORED.sub(r"\1_\2", text)
    for block, names in instances(renamed).items():
        repeated = sorted({name for name in names if names.count(name) > 1})
        if repeated:
            raise BudgetError(f"{block}: instance names {', '.join(repeated)} clash once units are renamed")
    return renamed


def block_lines(text):
    """(block, line, words) for each line inside a subcircuit, the block's name lower-case;
    each .subckt line gives (block, None, None), so a later definition starts afresh."""
    block = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1:
            block = words[1].lower()
            yield block, None, None
        elif key.startswith(".ends"):
            block = None
        elif block:
            yield block, line, words


def instances(text):
    found = {}
    for block, line, words in block_lines(text):
        if line is None:
            found[block] = []
        elif words[0][0].lower() in "xmrcv":
            found[block].append(words[0].lower())
    return found


def transistors(text):
    """{block: {NAME: (model, [unit instance names])}}, the units of a vectored name under it."""
    found = {}
    for block, line, _ in block_lines(text):
        if line is None:
            found[block] = {}
            continue
        match = TRANSISTOR.match(line.strip())
        if not match:
            continue
        name, index, model = match[1].upper(), match[2], match[3].lower()
        unit = f"x{name.lower()}" + (f"_{index}" if index is not None else "")
        known = found[block].setdefault(name, (model, []))
        if known[0] != model:
            raise BudgetError(f"{block}: units of {name} have different models")
        known[1].append(unit)
    return found


def device(found, block, name, path, label):
    if name not in found.get(block, {}):
        raise BudgetError(f"{block} has no device {name}; the bench probes schematic names (--schematic)")
    model, units = found[block][name]
    return Device(label, name, path, model, sorted(units), name in SWITCHES)


def groups(found):
    """The probed devices, group by group, as (title, [Device])."""
    result = []
    for cell, (path, state, out) in CELLS.items():
        result.append((f"{cell} (reads {state.split('.')[-1]}, drives {out.split('.')[-1]})",
                       [device(found, "gm_cell", name, path, f"{cell} {name}") for name in CELL_DEVICES]))
    bias = BLOCK_PATHS["replica_bias"]
    result.append(("replica cell and I_T copies",
                   [device(found, "replica_bias", name, bias, f"replica {name}") for name in REPLICA_DEVICES]))
    result.append(("bias lines and I0 copies",
                   [device(found, "replica_bias", name, bias, f"bias {name}") for name in BIAS_DEVICES]))
    result.append(("sources into n1 and n2",
                   [device(found, block, name, BLOCK_PATHS[block], f"src {name}") for block, name in SOURCE_DEVICES]))
    load = BLOCK_PATHS["sum_mirror"]
    result.append(("sum_mirror loads of GM_b and GM_c",
                   [device(found, "sum_mirror", name, load, f"load {name}") for name in LOAD_DEVICES]))
    return result


def unprobed(found, probed):
    """Transistors of the probed blocks that no list names, block by block."""
    names = {}
    for _, devices in probed:
        for item in devices:
            names.setdefault(block_of(item.path), set()).add(item.name)
    return {block: sorted(set(found.get(block, {})) - listed) for block, listed in names.items()}


def block_of(path):
    if ".xgm_" in path:
        return "gm_cell"
    return {value: key for key, value in BLOCK_PATHS.items()}[path]


def nodes():
    names = list(TOP_NODES)
    for path, _, _ in CELLS.values():
        names += [f"{path}.{node}" for node in CELL_NODES]
    names += [f"{BLOCK_PATHS['replica_bias']}.{node}" for node in REPLICA_NODES]
    return names


# I0 chain

def read_range(text):
    """i0_lo, i0_nom and i0_hi in A from the .param line of benches/i0_range.inc."""
    values = {}
    for name in ("i0_lo", "i0_nom", "i0_hi"):
        found = re.findall(rf"(?m)^\.param\b.*\b{name}=([0-9.eE+-]+)(u?)\b", text)
        if len(found) != 1:
            raise BudgetError(f"i0_range.inc: {name} found {len(found)} times, expected once")
        number, unit = found[0]
        try:
            values[name] = float(number) * (1e-6 if unit else 1)
        except ValueError:
            raise BudgetError(f"i0_range.inc: {name} = {number} is not a number") from None
        if not values[name] > 0:
            raise BudgetError(f"i0_range.inc: {name} is not positive")
    return values


def chain(start, end):
    """I0 steps from start to end, each under 2%, as (I0, mark); a mark every 10% from start and at the end."""
    if not (start > 0 and end > 0):
        raise BudgetError("the chain needs positive end points")
    if math.isclose(start, end, rel_tol=1e-9):
        return []
    ratio = STEP if end > start else 1 / STEP
    full = int(math.floor(math.log(end / start) / math.log(ratio) + 1e-9))
    steps = [(start * ratio ** k, k % MARK_STEPS == 0) for k in range(1, full + 1)]
    last = steps[-1][0] if steps else start
    if not math.isclose(last, end, rel_tol=1e-9):
        count = math.ceil(abs(math.log(end / last)) / math.log(1.02))
        rest = [last * (end / last) ** (k / count) for k in range(1, count + 1)]
        steps += [(value, False) for value in rest]
    steps[-1] = (end, True)
    return steps


def chain_control(steps, write_marks):
    """ngspice lines that take I0 along steps by alter without reset, stopping at the first failure.

    Note that ngspice's op starts every device from its initial junction voltages, not from the
    last point, and here each step converges only by true gmin stepping. The largest change of a
    node from one step to the next (steps_change) shows whether the chain stayed on one state.
    """
    lines = ["set ok = 1", "set reached = 0"]
    for k, (value, mark) in enumerate(steps, 1):
        lines += ["if $ok = 1", f"  alter ii0 dc = {value:.7e}", "  op", "  if $sim_status = 0",
                  f"    set reached = {k}", "  else", "    set ok = 0", "  end", "end"]
        if write_marks:
            lines += ["if $ok = 1", f"  wrdata budget_step_{k}.txt " + " ".join(nodes())]
            lines += [f"  wrdata budget_mark_{k}.txt all"] if mark else []
            lines += ["end"]
    lines.append('echo "budget_reached = $reached"')
    return lines


def steps_change(steps, names):
    """Largest change of a node between consecutive steps of the chain, as (V, node, I0 after the step).

    steps is a list of (I0, {node: value}); a jump far above the rest means the chain changed state.
    """
    if len(steps) < 2:
        raise BudgetError("the chain holds fewer than two steps")
    largest = (-1.0, "", 0.0)
    for (_, before), (value, after) in zip(steps, steps[1:]):
        for name in names:
            change = abs(after[name] - before[name])
            if change > largest[0]:
                largest = (change, name, value)
    return largest


# decks

def deck(header, body, saves, control):
    text = whole_circuit.analog_deck("voltage budget at one end of the I0 range", header, body, "{i0_nom}",
                                     "\n".join(["set num_threads=1", "set wr_vecnames", "set wr_singlescale"]
                                               + saves + control))
    source = "Isrc 0 iin dc 10u ac 1\n"
    if text.count(source) != 1:
        raise BudgetError("the fixture's input source is not where the bench expects it")
    # The tone is set by alter once f0 is known; at zero amplitude it leaves op and AC alone.
    return text.replace(source, "Isrc 0 iin dc 10u ac 1 sin(10u 0 100k)\n")


def save_lines(probed):
    lines = ["save " + " ".join(nodes())]
    for _, devices in probed:
        lines += ["save " + " ".join(item.vectors()) for item in devices]
    return lines


def start_lines(nominal):
    # Full op ladder at the nominal I0, with ngspice's transient fallback deselected.
    return ["optran 1 1 1 0 10u 0", f"alter ii0 dc = {nominal:.7e}", "op", "if $sim_status = 0",
            "  wrdata budget_step_0.txt " + " ".join(nodes()), "  wrdata budget_mark_0.txt all", "end"]


def tone_lines():
    period = "1/f0"
    return [
        "wrdata budget_op.txt all",
        "ac dec 50 20k 1meg",
        "let phase = 180/pi*cph(i(vout))",
        "let f0 = 0",
        "meas ac f0 when phase=-180",
        "if f0 = 0",
        '  echo "error: the AC run finds no -180 degree crossing"',
        "  quit 1",
        "end",
        'echo "f0_hz = $&f0"',
        f"let tstep = {period}/{POINTS_PER_PERIOD}",
        f"let tstop = {PERIODS}*{period}",
        f"let tstart = {PERIODS - KEPT_PERIODS}*{period}",
        'set tone = "$&f0"',
        'set tstep = "$&tstep"',
        'set tstop = "$&tstop"',
        'set tstart = "$&tstart"',
        f"alter @isrc[sin] = [ 10u {TONE_PEAK:g} $tone ]",
        "tran $tstep $tstop $tstart $tstep",
        "wrdata budget_tone.txt all",
    ]


# readings

def unit_values(data, item, unit, row):
    return {param: float(data[item.vector(unit, param)][row]) for param in PARAMS}


def device_values(data, item, row):
    """V_GS, V_DS, V_dsat, headroom and I_D of a device at one row, from its unit with the least headroom."""
    values = [unit_values(data, item, unit, row) for unit in item.units]
    worst = min(values, key=lambda entry: entry["vds"] - entry["vdsat"])
    return {"vgs": worst["vgs"], "vds": worst["vds"], "vdsat": worst["vdsat"],
            "headroom": worst["vds"] - worst["vdsat"], "id": sum(entry["id"] for entry in values)}


def least_row(data, item):
    """Row of the device's least V_DS - V_dsat over a table."""
    margins = np.min([data[item.vector(unit, "vds")] - data[item.vector(unit, "vdsat")] for unit in item.units], axis=0)
    return int(np.argmin(margins))


def lowest(entries, count):
    """The count least (headroom, label) among (label, values, switch) entries, switches left out."""
    judged = sorted((values["headroom"], label) for label, values, switch in entries if not switch)
    if len(judged) < count:
        raise BudgetError(f"{len(judged)} devices to judge, fewer than {count}")
    return judged[:count]


def least(entries):
    return lowest(entries, 1)[0]


def least_by_kind(entries):
    """The least headroom among the devices of each kind, by the first word of their labels."""
    return {kind: least([entry for entry in entries if entry[0].split()[0] in prefixes])
            for kind, prefixes in KINDS.items()}


def table_names(probed):
    names = nodes()
    for _, devices in probed:
        for item in devices:
            names += item.vectors()
    return names


def read_point(path, probed, rows=None, scale=None):
    names = table_names(probed) + ([scale] if scale else [])
    try:
        return read_table(path, names, rows=rows)
    except OutputError as error:
        raise BudgetError(str(error)) from None


def op_entries(data, probed, row=0):
    return [(item.label, device_values(data, item, row), item.switch) for _, devices in probed for item in devices]


# stacks

def parse_stack(text):
    """(terms, limit) of 'a + V_GS(M2) + ... <= limit'."""
    sides = text.split("<=")
    if len(sides) != 2:
        raise BudgetError(f"stack '{text}' has no single <=")
    terms = [term.strip() for term in sides[0].split("+")]
    if not all(terms) or not sides[1].strip():
        raise BudgetError(f"stack '{text}' has an empty term")
    return terms, sides[1].strip()


def term_value(term, sample, devices, node_names):
    match = TERM.fullmatch(term)
    if match:
        kind, name = match.groups()
        if name not in devices:
            raise BudgetError(f"stack term {term}: no device {name} here")
        return device_values(sample[0], devices[name], sample[1])[TERM_PARAM[kind]]
    if term not in node_names:
        raise BudgetError(f"stack term {term}: no node {term} here")
    return float(sample[0][node_names[term]][sample[1]])


def evaluate_stack(text, sample, devices, node_names):
    """Each term's value, their sum, the limit and the spare (limit - sum) at one sample (data, row)."""
    terms, limit = parse_stack(text)
    values = [term_value(term, sample, devices, node_names) for term in terms]
    bound = term_value(limit, sample, devices, node_names)
    return {"terms": terms, "values": values, "sum": sum(values), "limit": limit, "bound": bound,
            "spare": bound - sum(values)}


def stack_contexts(probed):
    """(title, state, text, devices, node names) of every stack."""
    by_label = {item.label: item for _, devices in probed for item in devices}

    def cells(stacks):
        for title, text in stacks:
            for cell, (path, state, out) in CELLS.items():
                devices = {name: by_label[f"{cell} {name}"] for name in CELL_DEVICES}
                names = {node: f"{path}.{node}" for node in CELL_NODES}
                names.update({"VDDA": "vdda", "out": out})
                yield f"{cell}: {title}", state, text, devices, names

    contexts = list(cells(CELL_STACKS))
    sources = {name: by_label[f"src {name}"] for _, name in SOURCE_DEVICES}
    for title, state, text in SOURCE_STACKS:
        contexts.append((title, state, text, sources, {"VDDA": "vdda", "n1": "xdut.n1", "n2": "xdut.n2"}))
    contexts += list(cells(MORE_CELL_STACKS))
    replica = {name: by_label[f"replica {name}"] for name in REPLICA_DEVICES}
    replica_nodes = {node: f"{BLOCK_PATHS['replica_bias']}.{node}" for node in REPLICA_NODES}
    replica_nodes["VDDA"] = "vdda"
    for title, text in REPLICA_STACKS:
        contexts.append((title, "xdut.n2", text, replica, replica_nodes))
    return contexts


def stacks(probed, op_data, tone_data):
    """Every stack at the operating point and at its state's peak (ceilings) or trough (floors)."""
    result = []
    for title, state, text, devices, names in stack_contexts(probed):
        _, limit = parse_stack(text)
        ceiling = limit == "VDDA"
        row = int(np.argmax(tone_data[state]) if ceiling else np.argmin(tone_data[state]))
        result.append({"title": title, "text": text, "extreme": "peak" if ceiling else "trough",
                       "op": evaluate_stack(text, (op_data, 0), devices, names),
                       "tone": evaluate_stack(text, (tone_data, row), devices, names)})
    return result


# the bench

def environment():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        cells = Path(os.environ["SIGNOFF_NETLIST"])
        process = os.environ["SIGNOFF_PROCESS"]
    except KeyError as error:
        raise BudgetError(f"{error.args[0]} is not set; run this bench through signoff") from None
    for path in (folder, header, cells):
        if not path.exists():
            raise BudgetError(f"{path} is missing")
    if process not in RANGE_END:
        raise BudgetError(f"no range end is set for process {process}")
    return folder, header, cells, process


def run(folder, name, text, op_may_fail=False):
    try:
        return run_batch(folder, name, text, op_may_fail=op_may_fail)
    except SimulationError as error:
        raise BudgetError(str(error)) from None


def reached_steps(log, count):
    try:
        reached = read_figures(log, ["budget_reached"])["budget_reached"]
    except OutputError as error:
        raise BudgetError(str(error)) from None
    if reached != int(reached) or not 0 <= reached <= count:
        raise BudgetError(f"the chain reports {reached} steps of {count}")
    return int(reached)


def climb(folder, nominal, steps, reached, probed):
    """The three least headrooms at every 10% mark, and the largest change of a node in one step."""
    marks, chained = [], []
    for k, (value, mark) in enumerate([(nominal, True)] + steps[:reached]):
        if mark:
            entries = op_entries(read_point(folder / f"budget_mark_{k}.txt", probed, rows=1), probed)
            marks.append({"i0": value, "least": least(entries), "kinds": least_by_kind(entries)})
        try:
            data = read_table(folder / f"budget_step_{k}.txt", nodes(), rows=1)
        except OutputError as error:
            raise BudgetError(str(error)) from None
        chained.append((value, {name: float(data[name][0]) for name in nodes()}))
    change = steps_change(chained, nodes()) if reached else (0.0, "", nominal)
    return marks, {"volts": change[0], "node": change[1], "i0": change[2]}


def measure(folder, header, cells, process):
    found = transistors(Path(cells).read_text())
    probed = groups(found)
    try:
        body = f".include {ROOT / 'benches/i0_range.inc'}\n{plain_names(whole_circuit.netlist(cells, whole=False))}"
    except whole_circuit.BenchError as error:
        raise BudgetError(str(error)) from None
    ends = read_range((ROOT / "benches/i0_range.inc").read_text())
    nominal, target = ends["i0_nom"], ends[f"i0_{RANGE_END[process]}"]
    steps = chain(nominal, target)
    saves = save_lines(probed)

    # The chain alone, as far as it converges, with a record at every step and 10% mark.
    # A failed last op makes ngspice -b complain of an empty netlist, so the chain quits on its own.
    log = run(folder, "budget_chain",
              deck(header, body, saves, start_lines(nominal) + chain_control(steps, True) + ["quit 0"]),
              op_may_fail=True)
    if not (folder / "budget_mark_0.txt").is_file():
        raise BudgetError("no operating point at the nominal I0")
    reached = reached_steps(log, len(steps))
    marks, change = climb(folder, nominal, steps, reached, probed)

    # The same chain to the last converged step, then AC and the tone from there.
    control = start_lines(nominal) + chain_control(steps[:reached], False)
    control += ["if $ok = 0", '  echo "error: the chain failed before its last converged step"', "  quit 1", "end"]
    log = run(folder, "budget_point", deck(header, body, saves + ["save vout#branch"], control + tone_lines()))
    try:
        f0 = read_figures(log, ["f0_hz"])["f0_hz"]
    except OutputError as error:
        raise BudgetError(str(error)) from None
    op_data = read_point(folder / "budget_op.txt", probed, rows=1)
    tone_data = read_point(folder / "budget_tone.txt", probed, scale="time")
    if len(tone_data["time"]) < KEPT_PERIODS * POINTS_PER_PERIOD // 2:
        raise BudgetError(f"the tone kept only {len(tone_data['time'])} points")

    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""), "temp": os.environ.get("SIGNOFF_TEMP", ""),
        "vdd": os.environ.get("SIGNOFF_VDD", ""), "end": RANGE_END[process], "nominal": nominal,
        "target": target, "reached": steps[reached - 1][0] if reached else nominal, "steps": reached,
        "next": steps[reached][0] if reached < len(steps) else None, "f0": f0,
        "unprobed": unprobed(found, probed), "climb": marks, "change": change,
        "nodes": {name: {"op": float(op_data[name][0]), "min": float(np.min(tone_data[name])),
                         "max": float(np.max(tone_data[name]))} for name in nodes()},
        "drift": drift(tone_data, f0), "groups": [], "stacks": stacks(probed, op_data, tone_data),
    }
    tone_entries = []
    for title, devices in probed:
        entries = []
        for item in devices:
            row = least_row(tone_data, item)
            entries.append({"name": item.name, "units": len(item.units), "switch": item.switch,
                            "op": device_values(op_data, item, 0),
                            "tone": {**device_values(tone_data, item, row), "time": float(tone_data["time"][row])}})
            tone_entries.append((item.label, entries[-1]["tone"], item.switch))
        record["groups"].append({"title": title, "devices": entries})
    record["least_op"] = least(op_entries(op_data, probed))
    record["least_tone"] = least(tone_entries)
    return record


def drift(tone_data, f0):
    """Largest change of a state's per-period peak over the kept periods, in V: the tone has settled when small."""
    time = tone_data["time"]
    period = 1 / f0
    start = time[-1] - KEPT_PERIODS * period
    changes = []
    for state in STATES:
        peaks = []
        for k in range(KEPT_PERIODS):
            inside = (time >= start + k * period) & (time <= start + (k + 1) * period)
            if np.any(inside):
                peaks.append(float(np.max(tone_data[state][inside])))
        if len(peaks) < 2:
            raise BudgetError("the tone kept fewer than two periods")
        changes.append(max(peaks) - min(peaks))
    return max(changes)


# report

def place(record):
    return f"{record['corner']}, {float(record['temp']):g} C, {float(record['vdd']):g} V, I0 = i0_{record['end']}"


def aligned(rows, first_width):
    """Rows of cells as text, the first cell left-aligned, the rest right-aligned in 11 characters."""
    return [row[0].ljust(first_width) + "".join(cell.rjust(11) for cell in row[1:]) for row in rows]


def millivolts(value):
    return f"{value * 1e3:.1f}"


def summary_lines(records):
    lines = ["## Points", ""]
    for record in records:
        reached = f"{record['reached'] * 1e6:.3f} uA of {record['target'] * 1e6:.3f} uA"
        if record["next"] is not None:
            reached += f", the op at {record['next'] * 1e6:.3f} uA failed"
        lines += [
            f"{place(record)}:",
            f"  I0 reached {reached}, in {record['steps']} steps from {record['nominal'] * 1e6:.3f} uA",
            f"  largest change of a node in one step: {millivolts(record['change']['volts'])} mV "
            f"({record['change']['node'].replace('xdut.', '')}, at {record['change']['i0'] * 1e6:.3f} uA)",
            f"  f0 {record['f0'] / 1e3:.2f} kHz (AC, -180 degree crossing); tone 4 uA peak at f0",
            f"  least V_DS - V_dsat: {millivolts(record['least_op'][0])} mV at the operating point "
            f"({record['least_op'][1]}), {millivolts(record['least_tone'][0])} mV in the tone ({record['least_tone'][1]})",
            f"  states in the tone: n1 {record['nodes']['xdut.n1']['min']:.4f} to {record['nodes']['xdut.n1']['max']:.4f} V, "
            f"n2 {record['nodes']['xdut.n2']['min']:.4f} to {record['nodes']['xdut.n2']['max']:.4f} V; "
            f"peaks change by {record['drift'] * 1e6:.1f} uV over the last {KEPT_PERIODS} periods",
            "",
        ]
    return lines


def node_lines(records):
    header = ["node"]
    for number in range(len(records)):
        header += [f"op {number + 1}", f"min {number + 1}", f"max {number + 1}"]
    rows = [header]
    for name in records[0]["nodes"]:
        row = [name.replace("xdut.", "")]
        for record in records:
            entry = record["nodes"][name]
            row += [f"{entry['op']:.4f}", f"{entry['min']:.4f}", f"{entry['max']:.4f}"]
        rows.append(row)
    keys = ", ".join(f"{number + 1} is {place(record)}" for number, record in enumerate(records))
    return ["## Node voltages (V)", "", f"Op is the operating point, min and max are over the tone; {keys}.", "",
            *aligned(rows, 24), ""]


def device_lines(record, key, title):
    lines = [f"## {title}, {place(record)}", "",
             "V_GS, V_DS and V_dsat are magnitudes (V_SG, V_SD for pfets), in mV; I_D in uA.",
             "A vectored device shows its unit with the least headroom and the current of all its units.", ""]
    for group in record["groups"]:
        rows = [["device", "V_GS", "V_DS", "V_dsat", "V_DS-Vdsat", "I_D"]]
        for entry in group["devices"]:
            values = entry[key]
            name = entry["name"] + (f" x{entry['units']}" if entry["units"] > 1 else "") + (" (sw)" if entry["switch"] else "")
            rows.append([name, millivolts(values["vgs"]), millivolts(values["vds"]), millivolts(values["vdsat"]),
                         millivolts(values["headroom"]), f"{values['id'] * 1e6:.3f}"])
        lines += [f"{group['title']}:", *aligned(rows, 14), ""]
    return lines


def climb_lines(record):
    direction = "climbs" if record["end"] == "hi" else "falls"
    lines = [f"## Least V_DS - V_dsat as I0 {direction}, {place(record)}", "",
             "At every 10% of I0 along the chain, the least headroom (mV) over all devices and over each kind.", ""]
    kinds = list(KINDS)
    lines.append("I0 (uA)".rjust(8) + "".join(f"  {title:<22}" for title in ["all"] + kinds))
    for mark in record["climb"]:
        pairs = [mark["least"]] + [mark["kinds"][kind] for kind in kinds]
        lines.append(f"{mark['i0'] * 1e6:8.3f}" + "".join(f"  {millivolts(value):>7} {label:<14}" for value, label in pairs))
    return lines + [""]


def stack_lines(records):
    columns = []
    for number, record in enumerate(records, 1):
        columns += [f"op {number}", f"tone {number}"]
    lines = ["## Stacks (mV)", "",
             "Each stack is a sum that must stay under VDDA (a ceiling) or under a node (a floor).",
             "Tone columns take the instant of the state's peak for a ceiling and of its trough for a floor.",
             "Spare is the limit minus the sum; a negative spare is the millivolts missing.", ""]
    count = len(records[0]["stacks"])
    for record in records:
        if [stack["title"] for stack in record["stacks"]] != [stack["title"] for stack in records[0]["stacks"]]:
            raise BudgetError("the points hold different stacks")
    for index in range(count):
        first = records[0]["stacks"][index]
        rows = [["", *columns]]
        terms = first["op"]["terms"]
        for position, term in enumerate(terms):
            row = [("  " if position == 0 else "+ ") + term]
            for record in records:
                stack = record["stacks"][index]
                row += [millivolts(stack["op"]["values"][position]), millivolts(stack["tone"]["values"][position])]
            rows.append(row)
        for label, key in (("= sum", "sum"), (f"  {first['op']['limit']}", "bound"), ("  spare", "spare")):
            row = [label]
            for record in records:
                stack = record["stacks"][index]
                row += [millivolts(stack["op"][key]), millivolts(stack["tone"][key])]
            rows.append(row)
        lines += [f"{first['title']}: {first['text']} (tone at the state's {first['extreme']})", *aligned(rows, 24), ""]
    return lines


def report(paths):
    """The text of runs/voltage_budget.txt from the budget.json of each point."""
    records = []
    for path in paths:
        try:
            records.append(json.loads(Path(path).read_text()))
        except (OSError, json.JSONDecodeError) as error:
            raise BudgetError(f"{path}: {error}") from None
    if not records:
        raise BudgetError("no point to report")
    lines = summary_lines(records) + node_lines(records)
    for record in records:
        lines += device_lines(record, "op", "Devices at the operating point")
        lines += device_lines(record, "tone", "Devices in the tone, each at its own least V_DS - V_dsat")
        lines += climb_lines(record)
    lines += stack_lines(records)
    unprobed = {}
    for record in records:
        for block, names in record["unprobed"].items():
            unprobed.setdefault(block, set()).update(names)
    lines += ["## Devices not probed", "", "Switches that are off while the filter runs, MOS capacitors, and "
              "devices that no list of benches/budget.py names yet:", ""]
    lines += [f"  {block}: {' '.join(sorted(names))}" for block, names in unprobed.items()]
    return "\n".join(line.rstrip() for line in lines) + "\n"


def bench():
    try:
        folder, header, cells, process = environment()
        record = measure(folder, header, cells, process)
    except (OSError, BudgetError) as error:
        print(f"budget.py: error: {error}", file=sys.stderr)
        return 1
    (folder / "budget.json").write_text(json.dumps(record, indent=1))
    print(f"i0_target_ua = {record['target'] * 1e6:.4f}")
    print(f"i0_reached_ua = {record['reached'] * 1e6:.4f}")
    print(f"chain_steps = {record['steps']}")
    print(f"f0_khz = {record['f0'] / 1e3:.3f}")
    print(f"least_op_mv = {record['least_op'][0] * 1e3:.1f}")
    print(f"least_tone_mv = {record['least_tone'][0] * 1e3:.1f}")
    for state in STATES:
        name = state.split(".")[-1]
        print(f"{name}_min_v = {record['nodes'][state]['min']:.4f}")
        print(f"{name}_max_v = {record['nodes'][state]['max']:.4f}")
    print(f"tone_drift_uv = {record['drift'] * 1e6:.1f}")
    print(f"step_change_mv = {record['change']['volts'] * 1e3:.2f}")
    print(f"least at the operating point: {record['least_op'][1]}")
    print(f"least in the tone: {record['least_tone'][1]}")
    return 0


def main(argv):
    if not argv:
        return bench()
    parser = argparse.ArgumentParser(description="Report of the voltage budget from the bench's records.")
    parser.add_argument("command", choices=["report"])
    parser.add_argument("records", nargs="+", type=Path, help="budget.json of each point")
    arguments = parser.parse_args(argv)
    try:
        sys.stdout.write(report(arguments.records))
    except (BudgetError, KeyError, TypeError, IndexError) as error:
        print(f"budget.py: error: {error!r}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
