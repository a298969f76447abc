import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import budget  # noqa: E402

NOMINAL, HIGH, LOW = 4.157e-6, 12.8e-6, 0.889e-6


# I0 chain
@pytest.mark.parametrize("end", [HIGH, LOW])
def test_chain_steps_stay_under_two_percent_and_end_on_the_range_end(end):
    steps = budget.chain(NOMINAL, end)
    values = [NOMINAL] + [value for value, _ in steps]
    ratios = [b / a for a, b in zip(values, values[1:])]
    assert all(1 < max(ratio, 1 / ratio) <= 1.02 for ratio in ratios)
    assert all((ratio > 1) == (end > NOMINAL) for ratio in ratios)
    assert steps[-1] == (end, True)


def test_chain_marks_every_ten_percent():
    marks = [value for value, mark in budget.chain(NOMINAL, HIGH) if mark]
    assert marks[0] == pytest.approx(NOMINAL * 1.1)
    assert marks[1] == pytest.approx(NOMINAL * 1.21)
    assert len(marks) == math.floor(math.log(HIGH / NOMINAL) / math.log(1.1)) + 1


def test_chain_down_marks_every_ten_percent():
    marks = [value for value, mark in budget.chain(NOMINAL, LOW) if mark]
    assert marks[0] == pytest.approx(NOMINAL / 1.1)


def test_chain_of_no_span_is_empty_and_bad_ends_fail():
    assert budget.chain(NOMINAL, NOMINAL) == []
    with pytest.raises(budget.BudgetError):
        budget.chain(0, HIGH)
    with pytest.raises(budget.BudgetError):
        budget.chain(NOMINAL, -1e-6)


def test_chain_control_stops_at_the_first_failure():
    lines = budget.chain_control([(5e-6, False), (6e-6, True)], True)
    text = "\n".join(lines)
    assert text.count("alter ii0 dc =") == 2
    assert "wrdata budget_mark_2.txt all" in text and "budget_mark_1" not in text
    assert text.count("set ok = 0") == 2


def test_read_range():
    text = "* range\n.param i0_lo=0.889u i0_hi=12.8u i0_nom=4.157u\n.csparam i0_lo={i0_lo}\n"
    assert budget.read_range(text) == pytest.approx({"i0_lo": LOW, "i0_nom": NOMINAL, "i0_hi": HIGH})


@pytest.mark.parametrize("text", ["", ".param i0_lo=0.889u i0_hi=12.8u\n", ".param i0_lo=0.889u i0_hi=-1u i0_nom=4u\n",
                                  ".param i0_lo=0.889u i0_hi=1..2u i0_nom=4u\n"])
def test_missing_or_garbled_range_fails(text):
    with pytest.raises(budget.BudgetError):
        budget.read_range(text)


def test_reached_steps():
    assert budget.reached_steps("noise\nbudget_reached = 12\n", 20) == 12
    for log in ["", "budget_reached = 21\n", "budget_reached = 2.5\n", "budget_reached = x\n"]:
        with pytest.raises(budget.BudgetError):
            budget.reached_steps(log, 20)


# netlist
NETLIST = """.subckt cell a b
XM1 d g s vss sky130_fd_pr__nfet_01v8 l=1 w=1
XMP[1] d g vdda vdda sky130_fd_pr__pfet_01v8_lvt l=1 w=1
XMP[0] d g vdda vdda sky130_fd_pr__pfet_01v8_lvt l=1 w=1
XR1 a b vss sky130_fd_pr__res_high_po_0p35 L=4
XC[0] a vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
.ends
"""


def test_vectored_units_are_renamed_and_grouped():
    text = budget.plain_names(NETLIST)
    assert "XMP_1 d g" in text and "XMP_0 d g" in text and "[" not in text
    found = budget.transistors(NETLIST)
    assert found["cell"]["MP"] == ("sky130_fd_pr__pfet_01v8_lvt", ["xmp_1", "xmp_0"])
    assert found["cell"]["M1"] == ("sky130_fd_pr__nfet_01v8", ["xm1"])
    assert set(found["cell"]) == {"M1", "MP"}


def test_a_later_definition_of_a_block_starts_afresh():
    twice = NETLIST + NETLIST.replace("XM1 d", "XM7 d")
    found = budget.transistors(twice)
    assert set(found["cell"]) == {"M7", "MP"}
    assert found["cell"]["MP"][1] == ["xmp_1", "xmp_0"]
    assert "xm1" not in budget.instances(twice)["cell"]


def test_renaming_that_clashes_fails():
    with pytest.raises(budget.BudgetError):
        budget.plain_names(NETLIST.replace("XM1 d", "XMP_1 d"))


def test_units_of_different_models_fail():
    with pytest.raises(budget.BudgetError):
        budget.transistors(NETLIST.replace("XMP[0] d g vdda vdda sky130_fd_pr__pfet_01v8_lvt",
                                           "XMP[0] d g vdda vdda sky130_fd_pr__pfet_01v8"))


def test_a_missing_listed_device_fails():
    with pytest.raises(budget.BudgetError, match="M2"):
        budget.device(budget.transistors(NETLIST), "cell", "M2", "xdut.x", "cell M2")


# readings
def two_units():
    item = budget.Device("cell MP", "MP", "xdut.x", "sky130_fd_pr__pfet_01v8_lvt", ["xmp_0", "xmp_1"], False)
    data = {}
    for unit, vds, current in (("xmp_0", 0.30, 2e-6), ("xmp_1", 0.25, 3e-6)):
        data[item.vector(unit, "vgs")] = np.array([0.8, 0.9])
        data[item.vector(unit, "vds")] = np.array([vds, vds - 0.2])
        data[item.vector(unit, "vdsat")] = np.array([0.2, 0.2])
        data[item.vector(unit, "id")] = np.array([current, current])
    return item, data


def test_device_values_take_the_tightest_unit_and_the_whole_current():
    item, data = two_units()
    values = budget.device_values(data, item, 0)
    assert values["vds"] == pytest.approx(0.25)
    assert values["headroom"] == pytest.approx(0.05)
    assert values["id"] == pytest.approx(5e-6)
    assert budget.least_row(data, item) == 1


def test_device_values_do_not_depend_on_unit_order():
    item, data = two_units()
    item.units.reverse()
    assert budget.device_values(data, item, 0)["headroom"] == pytest.approx(0.05)


@pytest.mark.parametrize("order", [1, -1])
def test_least_picks_the_lowest_and_skips_switches(order):
    entries = [("a", {"headroom": 0.05}, False), ("b", {"headroom": -0.02}, False), ("sw", {"headroom": -0.5}, True)]
    assert budget.least(entries[::order]) == (-0.02, "b")
    assert budget.lowest(entries[::order], 2) == [(-0.02, "b"), (0.05, "a")]


def test_least_by_kind_reads_the_label_prefix():
    entries = [("GM_a MQ", {"headroom": -0.07}, False), ("replica MQR", {"headroom": -0.05}, False),
               ("bias MPD", {"headroom": -0.08}, False), ("src KIS", {"headroom": 0.02}, False),
               ("load PB", {"headroom": 0.01}, False), ("GM_b SE", {"headroom": -0.3}, True)]
    kinds = budget.least_by_kind(entries)
    assert kinds == {"cells": (-0.07, "GM_a MQ"), "replica and bias": (-0.08, "bias MPD"),
                     "sources and loads": (0.01, "load PB")}


def test_least_of_nothing_fails():
    with pytest.raises(budget.BudgetError):
        budget.least([("sw", {"headroom": 0.1}, True)])


# stacks
def stack_sample():
    item = budget.Device("cell M2", "M2", "xdut.x", "sky130_fd_pr__nfet_01v8", ["xm2"], False)
    data = {item.vector("xm2", "vgs"): np.array([1.1]), item.vector("xm2", "vds"): np.array([0.4]),
            item.vector("xm2", "vdsat"): np.array([0.2]), item.vector("xm2", "id"): np.array([1e-6]),
            "vdda": np.array([1.7]), "xdut.x.q": np.array([0.1])}
    return (data, 0), {"M2": item}, {"VDDA": "vdda", "q": "xdut.x.q"}


def test_ceiling_spare_is_the_limit_minus_the_sum():
    sample, devices, names = stack_sample()
    result = budget.evaluate_stack("q + V_GS(M2) + V_dsat(M2) <= VDDA", sample, devices, names)
    assert result["values"] == pytest.approx([0.1, 1.1, 0.2])
    assert result["sum"] == pytest.approx(1.4)
    assert result["spare"] == pytest.approx(0.3)


def test_floor_spare_goes_negative_when_short():
    sample, devices, names = stack_sample()
    assert budget.evaluate_stack("V_dsat(M2) <= q", sample, devices, names)["spare"] == pytest.approx(-0.1)


@pytest.mark.parametrize("text", ["q + V_GS(M3) <= VDDA", "q + r <= VDDA", "q + V_GS(M2)", "q + <= VDDA",
                                  "q <= VDDA <= q"])
def test_unknown_or_garbled_stack_fails(text):
    sample, devices, names = stack_sample()
    with pytest.raises(budget.BudgetError):
        budget.evaluate_stack(text, sample, devices, names)


def stack_names(stacks, devices, nodes):
    for text in stacks:
        terms, limit = budget.parse_stack(text)
        for term in terms + [limit]:
            match = budget.TERM.fullmatch(term)
            assert (match[2] in devices) if match else term in nodes + ["VDDA"], term


def test_every_stack_names_known_devices_and_nodes():
    stack_names([text for _, text in budget.CELL_STACKS + budget.MORE_CELL_STACKS], budget.CELL_DEVICES,
                budget.CELL_NODES + ["out"])
    stack_names([text for _, _, text in budget.SOURCE_STACKS], [name for _, name in budget.SOURCE_DEVICES],
                ["n1", "n2"])
    stack_names([text for _, text in budget.REPLICA_STACKS], budget.REPLICA_DEVICES, budget.REPLICA_NODES)


# tone and chain
def tone(growth):
    f0 = 100e3
    time = np.linspace(0, 3 / f0, 601)
    state = 1.1 + (0.08 + growth * time * f0) * np.sin(2 * math.pi * f0 * time)
    return {"time": time, "xdut.n1": state, "xdut.n2": state}, f0


def test_drift_of_a_settled_tone_is_small_and_of_a_growing_one_is_known():
    assert budget.drift(*tone(0)) < 1e-4
    assert budget.drift(*tone(0.01)) == pytest.approx(0.02, rel=0.05)


def test_drift_with_too_short_a_record_fails():
    data, f0 = tone(0)
    short = {key: value[:150] for key, value in data.items()}
    with pytest.raises(budget.BudgetError):
        budget.drift(short, f0)


def test_largest_step_change_is_found_and_placed():
    steps = [(4e-6, {"q": 0.110, "n1": 1.10}), (4.1e-6, {"q": 0.108, "n1": 1.10}),
             (4.2e-6, {"q": 0.002, "n1": 1.11}), (4.3e-6, {"q": 0.001, "n1": 1.12})]
    change, node, value = budget.steps_change(steps, ["n1", "q"])
    assert (node, value) == ("q", 4.2e-6)
    assert change == pytest.approx(0.106)
    assert budget.steps_change(steps[::-1], ["q", "n1"])[:2] == (pytest.approx(0.106), "q")


def test_step_change_of_one_step_fails():
    with pytest.raises(budget.BudgetError):
        budget.steps_change([(4e-6, {"q": 0.1})], ["q"])


# report
def record(end, spare):
    values = {"vgs": 1.0, "vds": 0.3, "vdsat": 0.2, "headroom": 0.1, "id": 2e-6}
    stack = {"terms": ["q", "V_GS(M2)"], "values": [0.1, 1.1], "sum": 1.2, "limit": "VDDA", "bound": 1.2 + spare,
             "spare": spare}
    node = {"op": 1.1, "min": 1.0, "max": 1.2}
    return {"corner": "slow_cold", "temp": "85.0", "vdd": "1.7", "end": end, "nominal": NOMINAL, "target": HIGH,
            "reached": HIGH, "steps": 59, "next": None, "f0": 120e3, "drift": 1e-6,
            "change": {"volts": 2.5e-3, "node": "xdut.xcore.xgm_a.q", "i0": HIGH},
            "unprobed": {"gm_cell": ["CD"]}, "climb": [{"i0": NOMINAL, "least": [0.1, "GM_a M2"],
                                                   "kinds": {kind: [0.1, "GM_a M2"] for kind in budget.KINDS}}],
            "nodes": {"xdut.n1": node, "xdut.n2": node},
            "groups": [{"title": "GM_a", "devices": [{"name": "M2", "units": 1, "switch": False, "op": values,
                                                        "tone": {**values, "time": 1e-5}}]}],
            "stacks": [{"title": "GM_a: state on q", "text": "q + V_GS(M2) <= VDDA", "extreme": "peak",
                        "op": stack, "tone": stack}],
            "least_op": [0.1, "GM_a M2"], "least_tone": [0.1, "GM_a M2"]}


def test_report_sets_both_points_side_by_side(tmp_path):
    paths = []
    for name, spare in (("top", -0.0423), ("bottom", 0.0315)):
        path = tmp_path / f"{name}.json"
        path.write_text(json.dumps(record("hi", spare)))
        paths.append(path)
    text = budget.report(paths)
    spare_line = next(line for line in text.splitlines() if line.strip().startswith("spare"))
    assert spare_line.split()[1:] == ["-42.3", "-42.3", "31.5", "31.5"]
    assert "I0 reached 12.800 uA of 12.800 uA" in text


def test_report_of_a_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(budget.BudgetError):
        budget.report([tmp_path / "none.json"])
    bad = tmp_path / "bad.json"
    bad.write_text("{")
    with pytest.raises(budget.BudgetError):
        budget.report([bad])
    assert budget.main(["report", str(bad)]) == 1


def test_report_of_records_with_different_stacks_fails(tmp_path):
    first, second = record("hi", 0.1), record("lo", 0.1)
    second["stacks"][0]["title"] = "another"
    paths = []
    for name, entry in (("a", first), ("b", second)):
        path = tmp_path / f"{name}.json"
        path.write_text(json.dumps(entry))
        paths.append(path)
    with pytest.raises(budget.BudgetError):
        budget.report(paths)
