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


def cell_file(tmp_path, names):
    path = tmp_path / "cells.spice"
    path.write_text("".join(f".subckt {name} a b\n.ends {name}\n" for name in names))
    return path


def sequencer_cells():
    if not SEQUENCER.is_file():
        pytest.fail(f"{SEQUENCER} is missing, run make wake_seq first")
    return sorted(wc.kit_cells(SEQUENCER.read_text()))


def test_whole_netlist_has_every_level_and_no_include(tmp_path):
    cells = cell_file(tmp_path, wc.ANALOG_BLOCKS + [name.upper() for name in sequencer_cells()])
    text = wc.netlist(cells, whole=True)
    assert not re.search(r"(?im)^\s*\.include", text)
    assert wc.subcircuits(text) >= {"core", "caiman_analog", "wake_seq", "caiman_phase"}


def test_analog_netlist_needs_no_kit_cell(tmp_path):
    text = wc.netlist(cell_file(tmp_path, wc.ANALOG_BLOCKS), whole=False)
    assert "caiman_analog" in wc.subcircuits(text)
    assert "wake_seq" not in wc.subcircuits(text)


def test_missing_cells_are_named(tmp_path):
    kit = sequencer_cells()
    cells = cell_file(tmp_path, wc.ANALOG_BLOCKS[1:] + kit[1:])
    with pytest.raises(wc.BenchError, match=f"{wc.ANALOG_BLOCKS[0]}, {kit[0]}"):
        wc.netlist(cells, whole=True)
    with pytest.raises(wc.BenchError, match=wc.ANALOG_BLOCKS[0]):
        wc.netlist(cells, whole=False)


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
