"""Tests of the whole-circuit helpers of the wake and start-up benches, without ngspice."""

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("whole_circuit", ROOT / "benches/whole_circuit.py")
wc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wc)

SEQUENCER = ROOT / "build/wake_seq/wake_seq.spice"


ANALOG_BLOCKS = sorted(wc.instantiated((ROOT / "spice/caiman_analog.spice").read_text()))


def cell_file(tmp_path, names, extra=""):
    path = tmp_path / "cells.spice"
    path.write_text("".join(f".subckt {name} a b\n.ends {name}\n" for name in names) + extra)
    return path


def sequencer_cells():
    if not SEQUENCER.is_file():
        pytest.fail(f"{SEQUENCER} is missing, run make wake_seq first")
    return sorted(wc.instantiated(SEQUENCER.read_text()))


SCHEMATIC_CORE = """.subckt core a b
Xgm_a a b gm_cell
Xsum a b
+ sum_mirror
XR1 a c1 b sky130_fd_pr__res_high_po_0p35 L=4.1
.ends core
"""

FLAT_CORE = """.subckt core a b
X0 xgm_a_r xgm_a_g b b sky130_fd_pr__nfet_01v8 ad=2.9 pd='2*int((nf+1)/2) * (W/nf + 0.29)' w=10 l=1
C0 xgm_a_q b 1f
.ends core
"""


# levels and cells
def test_the_analog_level_calls_the_core_and_the_other_blocks():
    assert ANALOG_BLOCKS == ["core", "input_mirror", "precharge", "replica_bias"]


def test_whole_netlist_has_every_level_and_no_include(tmp_path):
    cells = cell_file(tmp_path, ANALOG_BLOCKS + [name.upper() for name in sequencer_cells()])
    text = wc.netlist(cells, whole=True)
    assert not re.search(r"(?im)^\s*\.include", text)
    assert wc.subcircuits(text) >= {"core", "caiman_analog", "wake_seq", "caiman_phase"}


def test_the_core_comes_from_the_cells_alone(tmp_path):
    cells = cell_file(tmp_path, ANALOG_BLOCKS[1:] + ["gm_cell", "sum_mirror"] + sequencer_cells(), SCHEMATIC_CORE)
    for whole in (False, True):
        text = wc.netlist(cells, whole=whole)
        assert len(re.findall(r"(?im)^\.subckt core\b", text)) == 1
        assert "XR1 a c1 b" in text and "XC1_1" not in text


def test_the_top_level_alone_includes_every_level():
    includes = re.findall(r"(?im)^\.include.*$", (ROOT / "spice/caiman_phase.spice").read_text())
    assert sorted(includes) == sorted(wc.TOP_INCLUDES)


def test_analog_netlist_needs_no_kit_cell(tmp_path):
    text = wc.netlist(cell_file(tmp_path, ANALOG_BLOCKS), whole=False)
    assert "caiman_analog" in wc.subcircuits(text)
    assert "wake_seq" not in wc.subcircuits(text)


def test_missing_cells_are_named(tmp_path):
    kit = sequencer_cells()
    cells = cell_file(tmp_path, ANALOG_BLOCKS[1:] + kit[1:])
    with pytest.raises(wc.BenchError, match=f"{ANALOG_BLOCKS[0]}, {kit[0]}"):
        wc.netlist(cells, whole=True)
    with pytest.raises(wc.BenchError, match=ANALOG_BLOCKS[0]):
        wc.netlist(cells, whole=False)


def test_blocks_of_the_schematic_core_are_needed(tmp_path):
    cells = cell_file(tmp_path, ANALOG_BLOCKS[1:], SCHEMATIC_CORE)
    with pytest.raises(wc.BenchError, match="lacks the cells gm_cell, sum_mirror;"):
        wc.netlist(cells, whole=False)


def test_instantiated_reads_continued_lines_and_skips_kit_devices():
    assert wc.instantiated(SCHEMATIC_CORE) == {"gm_cell", "sum_mirror"}
    assert wc.instantiated(FLAT_CORE) == set()


# nets inside the core
def test_core_nets_follow_the_hierarchy_or_the_flat_names():
    assert not wc.flat_core(SCHEMATIC_CORE)
    assert wc.core_net(SCHEMATIC_CORE, "xgm_a", "r") == "xgm_a.r"
    assert wc.flat_core(FLAT_CORE)
    assert wc.core_net(FLAT_CORE, "xgm_a", "r") == "xgm_a_r"
    assert wc.core_net(FLAT_CORE, "xgm_a", "q") == "xgm_a_q"


def test_a_net_missing_from_the_flat_core_fails():
    with pytest.raises(wc.BenchError, match="no net xgm_b_r"):
        wc.core_net(FLAT_CORE, "xgm_b", "r")
    with pytest.raises(wc.BenchError, match="has no core"):
        wc.core_net(".subckt gm_cell a b\n.ends gm_cell\n", "xgm_a", "r")


RUSAGE_LOG = """Total iterations = 60372
Transient iterations = 60110
Circuit Equations = 4317
Transient timepoints = 18158
Accepted timepoints = 13563
Rejected timepoints = 4595
Total analysis time (seconds) = 212.718
Transient analysis time = 211.817
"""


def test_rusage_reads_each_figure():
    figures = wc.rusage(RUSAGE_LOG)
    assert figures == {"tran_points": 18158, "tran_accepted": 13563, "tran_rejected": 4595,
                       "tran_iterations": 60110, "total_iterations": 60372, "tran_s": 211.817,
                       "analysis_s": 212.718}


@pytest.mark.parametrize("change", ["drop", "repeat", "garble"])
def test_rusage_fails_on_a_broken_line(change):
    line = "Rejected timepoints = 4595\n"
    log = {"drop": RUSAGE_LOG.replace(line, ""),
           "repeat": RUSAGE_LOG + line,
           "garble": RUSAGE_LOG.replace(line, "Rejected timepoints = 45x5\n")}[change]
    with pytest.raises(wc.BenchError):
        wc.rusage(log)


def test_number_is_read_once():
    assert wc.number("search_i0 = 4.18701E-06\n", "search_i0") == pytest.approx(4.18701e-6)
    with pytest.raises(wc.BenchError, match="found 2 times"):
        wc.number("x = 1\nx = 2\n", "x")
    with pytest.raises(wc.BenchError, match="not a number"):
        wc.number("x = 1.2.3\n", "x")
    with pytest.raises(wc.BenchError, match="found 0 times"):
        wc.number("y = 1\n", "x")


def test_environment_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(wc.BenchError, match="run this bench through signoff"):
        wc.environment()
