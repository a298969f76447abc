"""Tests of the Liberty reader and the leakage sum on a made-up library."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "wake_seq_leakage"
sys.path.insert(0, str(ROOT / "scripts"))

import wake_seq_leakage as leakage  # noqa: E402
from wake_seq_leakage import LeakageError  # noqa: E402

SPICE = CASES / "tiny.spice"


def test_known_answer():
    supply, cells = leakage.read_liberty(CASES / "tiny.lib")
    assert supply == 2.0
    assert cells["tiny_inv"] == pytest.approx((0.02e-9, 0.03e-9))
    assert cells["tiny_dff"] == pytest.approx((0.5e-9, 0.5e-9))

    # 2 x 20 pW + 500 pW; fill and tap are empty in the SPICE
    masters = leakage.read_def_cells(CASES / "tiny.def")
    default, worst = leakage.total_leakage(masters, cells, leakage.empty_subcircuits(SPICE, {"tiny_fill", "tiny_tap"}))
    assert default == pytest.approx(540e-12)
    assert worst == pytest.approx(560e-12)


def test_report_line():
    lines = leakage.report(CASES / "tiny.def", CASES, SPICE, [("tiny", "tiny.lib")])
    assert "| total | 6 |" in lines
    assert "| tiny | tiny.lib | 2.00 | 540.0 | 0.2700 | 560.0 | 0.2800 |" in lines


@pytest.mark.parametrize("name", ["unknown_cell.def", "devices_only_in_spice.def"])
def test_missing_cell(name):
    with pytest.raises(LeakageError, match="neither"):
        leakage.report(CASES / name, CASES, SPICE, [("tiny", "tiny.lib")])


@pytest.mark.parametrize("name", ["garbled.lib", "junk.lib", "no_unit.lib", "bad_value.lib", "absent.lib"])
def test_bad_liberty(name):
    with pytest.raises(LeakageError):
        leakage.read_liberty(CASES / name)


def test_bad_def():
    with pytest.raises(LeakageError):
        leakage.read_def_cells(CASES / "wrong_count.def")
    with pytest.raises(LeakageError):
        leakage.read_def_cells(CASES / "tiny.lib")
